# release 0.2 listing eftrack_mux4_1, which the block does not use
[library]
cells = ["eftrack_inv_1", "eftrack_mux2_1", "eftrack_ebufn_2", "eftrack_tap_1", "eftrack_fill_1", "eftrack_buf_2",
         "eftrack_buf_1", "eftrack_tiehi", "eftrack_tielo", "eftrack_einvn_1", "eftrack_einvn_2",
         "eftrack_mux2_2", "eftrack_mux2i_1", "eftrack_mux4_1"]
