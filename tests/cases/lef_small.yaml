# A two-site cell: both rails, one input pin in two pieces and one wire that is no pin.
name: vtt_case
width: 0.96
height: 3.36
shapes:
  - {layer: Metal1, box: [0, -0.22, 0.96, 0.22], label: VSS}
  - {layer: Metal1, box: [0, 3.14, 0.96, 3.58], label: VDD}
  - {layer: Metal1, box: [0.20, 1.20, 0.50, 1.80], label: A}
  - {layer: Metal1, box: [0.20, 1.80, 0.36, 2.40]}
  - {layer: Metal1, box: [0.62, 0.60, 0.80, 2.60]}
  - {layer: Metal2, box: [0.62, 1.00, 0.82, 2.00]}
