# release 0.1 cut off inside the cell list
[library]
cells = ["eftrack_inv_1", "eftrack_mux2_1",
