* cml output clock buffer
.subckt out_buffer inp inn clk_p clk_n en vb_cml vcc vdd vss

* invert the 1.2 V enable
xmenp enb en vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; logic, drives small hv gates
xmenn enb en vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; logic

* gate the tail bias
xmbp vb_cml enb vbt vdd sg13_hv_pmos w=8u l=0.45u ng=4 ; pass, about 6 mV drop at the 2.5 mA tail's base current
xmbn vbt enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the tail off
xcbt vbt vss cap_cmim w=10u l=10u ; 150 fF, quiets the tail base

* Couple the tank in through a capacitive divider to keep the pair out of
* saturation on a 0.8 V tank swing.
xccp inp bp cap_cmim w=4.5u l=4.5u ; 30 fF series, light load on the tank
xccn inn bn cap_cmim w=4.5u l=4.5u ; 30 fF series
xcsp bp vss cap_cmim w=3.7u l=3.7u ; 20 fF shunt, sets the attenuation
xcsn bn vss cap_cmim w=3.7u l=3.7u ; 20 fF shunt
xrbp vin bp vss rhigh w=0.5u l=3.7u ; 10 kohm bias feed
xrbn vin bn vss rhigh w=0.5u l=3.7u ; 10 kohm bias feed

* bias the input near vcc - 0.55 V
xrd vcc vin vss rppd w=0.5u l=7.3u ; 3.9 kohm, drop tracks the tail current
xrdc vin nsink vss rppd w=0.5u l=9.5u ; 5 kohm, takes vce off the sink
xqd nsink vbt ed vss npn13G2 Nx=1 ; bias sink, 0.14 mA
xred ed vss vss rppd w=1u l=12.2u ; 3.2 kohm
xcin vin vss cap_cmim w=8u l=8u ; 100 fF, bias decoupling

* drive the serializer load
xqp clk_n bp et vss npn13G2 Nx=2 ; pair, 1.25 mA per Nx when on
xqn clk_p bn et vss npn13G2 Nx=2 ; pair
xqt et vbt eet vss npn13G2 Nx=5 ; five unit tails, 2.5 mA
xret eet vss vss rppd w=4u l=2.2u ; 160 ohm, five unit tails
xrlp vcc clk_p vss rppd w=2u l=1.68u ; 250 ohm, load pole near the 150 fF corner
xrln vcc clk_n vss rppd w=2u l=1.68u ; 250 ohm

* estimate the wire loads
cw_bp bp vss 1f ; 10 um M2 coupler to pair
cw_bn bn vss 1f ; 10 um M2
cw_clk_p clk_p vss 10f ; 100 um M5 to the serializer
cw_clk_n clk_n vss 10f ; 100 um M5
.ends
