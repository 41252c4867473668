kit: ihp-sg13g2
height: [3.36
track_pitch: 0.42
