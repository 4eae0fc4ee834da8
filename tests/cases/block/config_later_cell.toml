# release 0.1 listing eftrack_einvn_1 of release 0.2
[library]
cells = ["eftrack_inv_1", "eftrack_mux2_1", "eftrack_ebufn_2", "eftrack_tap_1", "eftrack_fill_1", "eftrack_buf_2",
         "eftrack_buf_1", "eftrack_tiehi", "eftrack_tielo",
         "eftrack_einvn_1"]
