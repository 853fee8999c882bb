* tspc divide-by-2
.subckt tspc_div2 clk run fb vdd vss

* sample the inverted output while clk is low
xmp1 a1 qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; series pull-up, 2 x pull-down
xmp2 x clk a1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clock gate, matches xmp1
xmn1 x qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; single pull-down, near minimum

* precharge y low phase, evaluate on the rising clock
xmp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; precharge, refills y in half a cycle
xmn2 y x b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; evaluate, two in series
xmn3 b2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; clock foot, matches xmn2

* drive qb on the rising clock, gated by run
xmp4 qb y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; pull-up, sets the fb falling edge
xmp5 qb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds qb high in reset, no fight there
xmn4 qb clk c1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; clock on top so the fb rising edge is one gate
xmn5 c1 y c2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; data, three in series
xmn6 c2 run vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; run gate, three in series

* buffer fb for the detector
xmn7 fb qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the detector input and wire
xmp7 fb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 2 x nmos

* wire loads
cw_fb fb vss 4f ; 40 um M2 to pfd
.ends tspc_div2
