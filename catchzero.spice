* catchzero: 8-bit differential current-steering offset DAC, top level

.subckt catchzero vdd vss vref code0 code1 code2 code3 code4 code5 code6 code7 range outp outn

* code and range decoding
xdec vdd vss code0 code1 code2 code3 code4 code5 code6 code7 range
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ sense_c sense_f cz_decoder

* reference current: force, string and Kelvin sense
xvi vdd vss vref nbias vset vsense gate in sense_c sense_f cz_vi
xota vdd vss vset vsense gate nbias cz_ota

* gate line buffer and cascode bias
xmirror vdd vss nbias in in pbias pcas cz_mirror

* current-cell field, its reference units feeding the mirror input
xarray vdd pbias pcas in
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 cz_array
xsteer vdd outp outn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 cz_steer

* estimated routes between the field, the mirror and the switches
C_route_pbias pbias vdd 0.5p
C_route_pcas pcas vdd 0.3p
C_route_c0 c0 vdd 50f
C_route_c1 c1 vdd 50f
C_route_c2 c2 vdd 50f
C_route_c3 c3 vdd 50f
C_route_c4 c4 vdd 50f
C_route_c5 c5 vdd 50f
C_route_c6 c6 vdd 50f
C_route_c7 c7 vdd 50f
C_route_c8 c8 vdd 50f
C_route_c9 c9 vdd 50f
C_route_c10 c10 vdd 50f
C_route_c11 c11 vdd 50f
C_route_c12 c12 vdd 50f
C_route_c13 c13 vdd 50f
C_route_c14 c14 vdd 50f
C_route_c15 c15 vdd 50f
C_route_c16 c16 vdd 50f
C_route_c17 c17 vdd 50f
C_route_c18 c18 vdd 50f

.ends catchzero
