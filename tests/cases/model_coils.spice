* top level with the coils in both orders of value
.subckt durmast_tia_open a b
xl1p lp vdd vss coil l=6n
xl2p dp outp vss coil l=3n
xl2n outn dn vss coil l=3.5n
xl1n vdd ln vss coil l=5.5n
.ends durmast_tia_open
.subckt swapped a b
xl1p lp vdd vss coil l=3n
xl2p dp outp vss coil l=6n
.ends swapped
.subckt broken a b
xl1p lp vdd vss coil
.ends broken
