.subckt csa_wires VSS IN GAIN FOLD A OUT
C_IN IN VSS 300f $ detector pad route and the input device's gate strap
C_GAIN GAIN VSS 100f
C_FOLD FOLD VSS 150f
C_A A VSS 100f
C_OUT OUT VSS 400f $ output pad route, driven by the 100 ohm line anyway
.ends csa_wires
