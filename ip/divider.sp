* feedback divider, N = 32
.subckt divider inp inn fb run en vb_cml vcc vdd vss
xfront inp inn d2_p d2_n run en vb_cml vcc vdd vss div_front
xdiv4 d2_p d2_n d4_p d4_n run en vb_cml vcc vdd vss cml_div2
xdiv8 d4_p d4_n d8_p d8_n run en vb_cml vcc vdd vss cml_div2
xdiv16 d8_p d8_n d16_p d16_n run en vb_cml vcc vdd vss cml_div2
xconv d16_p d16_n d16_cmos vb_cml vcc vdd vss cml2cmos
xtspc d16_cmos run fb vdd vss tspc_div2
.ends divider
