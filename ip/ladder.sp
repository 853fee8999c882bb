* tauwake reference ladder
.subckt ladder vref_cp vth_wlo vth_zlo vth_zhi vth_whi vp_lo vp_mid vp_hi vdd vss

* divide vdd in rppd, 12 kohm for 0.1 mA
xr1 vss tap_cp vss rppd w=2u l=22.89u ; 3000 ohm, 0.30 V
xr2 tap_cp tap_wlo vss rppd w=2u l=2.062u ; 300 ohm, 0.33 V
xr3 tap_wlo tap_lo vss rppd w=2u l=5.148u ; 700 ohm, 0.40 V
xr4 tap_lo tap_zlo vss rppd w=2u l=7.462u ; 1000 ohm, 0.50 V
xr5 tap_zlo tap_mid vss rppd w=2u l=7.462u ; 1000 ohm, 0.60 V
xr6 tap_mid tap_zhi vss rppd w=2u l=7.462u ; 1000 ohm, 0.70 V
xr7 tap_zhi tap_hi vss rppd w=2u l=7.462u ; 1000 ohm, 0.80 V
xr8 tap_hi tap_whi vss rppd w=2u l=3.605u ; 500 ohm, 0.85 V
xr9 tap_whi vdd vss rppd w=2u l=26.75u ; 3500 ohm to vdd

* filter every tap, 160 kohm and 4 pF for a corner near 220 kHz
* The series resistor carries no DC current because every load is a MOS gate.
xfr_cp tap_cp vref_cp vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_cp vref_cp vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap
xfr_wlo tap_wlo vth_wlo vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_wlo vth_wlo vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap
xfr_lo tap_lo vp_lo vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_lo vp_lo vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap
xfr_zlo tap_zlo vth_zlo vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_zlo vth_zlo vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap
xfr_mid tap_mid vp_mid vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_mid vp_mid vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap
xfr_zhi tap_zhi vth_zhi vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_zhi vth_zhi vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap
xfr_hi tap_hi vp_hi vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_hi vp_hi vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap
xfr_whi tap_whi vth_whi vss rhigh w=1u l=113u ; 160 kohm, filter resistor
xfc_whi vth_whi vss cap_cmim w=51.6u l=51.6u ; 4 pF, filter cap

.ends ladder
