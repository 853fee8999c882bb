* third-order loop filter
.subckt loop_filter cp c0 vtune vss

* zero
xr0 cp c0 vss rppd w=1u l=17.27u ; 4.5 kohm, same width as the pump's reference resistor
xc0_1 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 50.4 pF
xc0_2 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 50.4 pF
xc0_3 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 50.4 pF
xc0_4 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 50.4 pF
xc0_5 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 50.4 pF
xc0_6 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 50.4 pF
xc0_7 c0 vss cap_cmim w=69.2u l=69.2u ; C0 7.2 pF of 50.4 pF

* ripple shunt at the pump
xc1 cp vss cap_cmim w=27u l=27u ; 1.1 pF, about C0/23 with C3 and the tuning port

* third pole
* The oscillator's tuning port adds 0.6 to 0.9 pF at tt (benches/vtune_cap.sp) beside C3, so C3
* is smaller than the pole alone would need. Together they put the pole near 40 MHz.
xr3 cp vtune vss rppd w=1u l=15.3u ; 4.0 kohm
xc3 vtune vss cap_cmim w=14.2u l=14.2u ; 0.3 pF

.ends loop_filter
