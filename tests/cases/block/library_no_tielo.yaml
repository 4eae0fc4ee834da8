# release 0.1 without eftrack_tielo
eftrack_inv_1:
  release: "0.1"
  kind: logic
  function: {Y: "!A"}
  drive: 1
  nearest: sg13g2_inv_1
eftrack_mux2_1:
  release: "0.1"
  kind: logic
  function: {X: "(A0 & !S) | (A1 & S)"}
  drive: 1
  nearest: sg13g2_mux2_1
eftrack_ebufn_2:
  release: "0.1"
  kind: logic
  function: {Z: "A"}
  three_state: {Z: "TE_B"}
  drive: 2
  nearest: sg13g2_ebufn_2
eftrack_tap_1:
  release: "0.1"
  kind: tap
  nearest: null
eftrack_fill_1:
  release: "0.1"
  kind: fill
  nearest: sg13g2_fill_1
eftrack_buf_2:
  release: "0.1"
  kind: logic
  function: {X: "A"}
  drive: 2
  nearest: sg13g2_buf_2
eftrack_buf_1:
  release: "0.1"
  kind: logic
  placed_by: flow
  function: {X: "A"}
  drive: 1
  nearest: sg13g2_buf_1
eftrack_tiehi:
  release: "0.1"
  kind: tiehi
  function: {L_HI: "1"}
  drive: 1
  nearest: sg13g2_tiehi
