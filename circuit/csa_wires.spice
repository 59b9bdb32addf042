.subckt csa_wires VSS IN GAIN FOLD A OUT
C_A A VSS 100f
C_OUT OUT VSS 400f $ output pad route, driven by the 100 ohm line anyway
.ends csa_wires
