* tank coil
.subckt coil a b ct

* model each half winding
l_a a ser_a 276p ; 0.552 nH differential, band plan centre with the tank capacitance
r_a ser_a ct 1.55 ; series loss for Q 11 at 10 GHz
l_b b ser_b 276p ; other half, symmetric
r_b ser_b ct 1.55 ; series loss for Q 11 at 10 GHz

* add winding capacitance
c_a a ct 10f ; oxide capacitance of half the winding, to the ac-grounded centre tap
c_b b ct 10f ; oxide capacitance of half the winding, to the ac-grounded centre tap
c_ab a b 4f ; turn-to-turn coupling

.ends
