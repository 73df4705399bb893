* ortdss steady supplies

* Decks that include these supplies start with `optran 1 0 0 1n 3u 1u`, which finds the
* operating point as a power-on, because Newton finds none for the whole circuit from its
* reset state. Every supply ramps over 1 us with RST_N low, and 2 us more settle the 10 uF
* rail capacitors.

* rails, control supply, reference, bias, reset
Vs1 SR1 0 {vrail1}
Vs2 SR2 0 {vrail2}
Vs3 SR3 0 {vrail3}
Vs4 SR4 0 {vrail4}
Vdd VDDS 0 {vdd}
Vref VREFS 0 1.0
Ibias 0 IBIAS 10u
Vrst RST_S 0 PWL(0 0 5n 0 6n {vdd})
