# release 0.1 without eftrack_tielo
[library]
cells = ["eftrack_inv_1", "eftrack_mux2_1", "eftrack_ebufn_2", "eftrack_tap_1", "eftrack_fill_1", "eftrack_buf_2",
         "eftrack_buf_1", "eftrack_tiehi"]
