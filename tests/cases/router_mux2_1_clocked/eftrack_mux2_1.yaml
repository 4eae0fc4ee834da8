# A clocked-inverter eftrack_mux2_1 in eight sites, one of the select forms tried for the release 0.2
# multiplexers; the router test takes its channel. Its pins are left out, since A0 finds no two landings.
kind: logic
sites: 8
origin: 0.255
contacts: {n: 1, p: 1}
columns:
- {n: sb, p: sb}
- {gate: S, n_width: 0.55, p_width: 0.84}
- {n: VSS, p: VDD}
- {gate_n: sb, gate_p: S, n_width: 0.74, p_width: 1.0}
- {n: n1, p: p1, n_contacts: 0, p_contacts: 0}
- {gate: A0, n_width: 0.74, p_width: 1.0}
- {n: xb, p: xb}
- {gate: A1, n_width: 0.74, p_width: 1.0}
- {n: n3, p: p3, n_contacts: 0, p_contacts: 0}
- {gate_n: S, gate_p: sb, n_width: 0.74, p_width: 1.0}
- {n: VSS, p: VDD, space: 0.2}
- {gate: xb, n_width: 0.74, p_width: 1.12}
- {n: X, p: X, space: 0.005}
gate_contacts:
- net: S
  column: 2
  dx: 0
  y: 1.71
  gates: [1, 3]
- {net: sb, column: 3, dx: -0.1, y: 1.23}
- {net: A0, column: 5, dx: 0.1, y: 1.71}
- {net: A1, column: 7, dx: -0.1, y: 1.23}
- {net: S, column: 9, dx: 0.1, y: 1.23}
- {net: sb, column: 9, dx: 0.1, y: 1.71}
- {net: xb, column: 11, dx: -0.13, y: 1.47}
wires:
- {net: X, vertical: 6}
route: [S, sb, xb]
pins: []
