# eftrack template with a rail width that is not a number
site: eftrack_site
site_width: 0.48
height: 3.36

# tracks, from the cell's lower left corner
metal1_pitch: 0.42
metal2_pitch: 0.48
metal2_offset: 0.24

# rails centred on the top and bottom edges
rail_width: wide

# NWell and pSD run the full cell width and past the top edge, so flipped rows merge over VDD.
# The tap cell keeps a hole in pSD around its ntap.
nwell_bottom: 1.32
nwell_top: 3.40
psd_bottom: 1.32
psd_top: 3.40

pin_grid: 0.005
# a pin bar is at least a Via1 landing across
pin_width: 0.21

# device rows hang from their contacts: N row on track 1, P row on track 7, gate contacts on track 3
n_contact_track: 1
p_contact_track: 7
gate_track: 3

# 2 x LU.a (20 um) less the tap cell's width (1.44 um), between the left edges of two taps in a row
tap_cell: eftrack_tap_1
tap_spacing_max: 38.56
tap_inner_shapes: [pSD hole around ntap, pSD island around ptap]
