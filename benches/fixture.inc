* ortdss bench fixture

* rail networks
Rsource1 SR1 RAIL1 20m
Cbypass1 RAIL1 ESR1 10u
Resr1 ESR1 0 10m
Vam1 RAIL1 VR1 0
Rsource2 SR2 RAIL2 20m
Cbypass2 RAIL2 ESR2 10u
Resr2 ESR2 0 10m
Vam2 RAIL2 VR2 0
Rsource3 SR3 RAIL3 20m
Cbypass3 RAIL3 ESR3 10u
Resr3 ESR3 0 10m
Vam3 RAIL3 VR3 0
Rsource4 SR4 RAIL4 20m
Cbypass4 RAIL4 ESR4 10u
Resr4 ESR4 0 10m
Vam4 RAIL4 VR4 0

* control side
Vamdd VDDS VDD 0
Rref VREFS VREFA 100
Vamref VREFA VREF 0
Renv ENV_SRC ENV 1k
Rrst RST_S RST_N 1k

* PA drain load
Rload OUT 0 25
Cload OUT 0 500p

* stage
Xdut VDD 0 VR1 VR2 VR3 VR4 OUT ENV VREF IBIAS RST_N ortdss
