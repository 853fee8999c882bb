* third-order loop filter
.subckt loop_filter cp c0 vtune vss

* zero
xr0 cp c0 vss rppd w=1u l=20u ; 5.2 kohm, same width as the pump's reference resistor
xc0_1 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 36 pF
xc0_2 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 36 pF
xc0_3 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 36 pF
xc0_4 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 36 pF
xc0_5 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 36 pF

* ripple shunt at the pump
xc1 cp vss cap_cmim w=27u l=27u ; 1.1 pF, with C3 and the varactor gives C0/17

* third pole
* The varactor's 0.3 pF (estimate) sits in parallel with C3 and sets the pole at about 44 MHz.
xr3 cp vtune vss rppd w=1u l=15.3u ; 4.0 kohm
xc3 vtune vss cap_cmim w=20u l=20u ; 0.6 pF

.ends loop_filter
