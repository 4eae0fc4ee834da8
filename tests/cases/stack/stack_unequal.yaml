# stack_unequal placement: the wide device left of the narrow one in the first finger, right of it in the second
kind: logic
sites: 5
origin: 0.255
contacts: {n: 1, p: 1}
columns:
  - {n: VSS, p: VDD}
  - {gate: A, n_width: 0.74, p_width: 1.12}
  - {n: n1, p: p1, n_contacts: 0, p_contacts: 0}
  - {gate_n: EN, gate_p: EN_B, n_width: 0.55, p_width: 0.84}
  - {n: Z, p: Z}
  - {gate_n: EN, gate_p: EN_B, n_width: 0.55, p_width: 0.84}
  - {n: n2, p: p2, n_contacts: 0, p_contacts: 0}
  - {gate: A, n_width: 0.74, p_width: 1.12}
  - {n: VSS, p: VDD}
