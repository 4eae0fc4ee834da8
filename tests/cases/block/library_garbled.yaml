# release 0.1 cut off inside a flow mapping
eftrack_inv_1:
  release: "0.1"
  kind: logic
  function: {Y: "!A"
  drive: 1
