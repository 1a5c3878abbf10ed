* Coil pi model
.subckt coil p n vss
* Q of 10 at 3.2 GHz
Lcoil p mid 2.0n
Rcoil mid n 4.0
Cend_p p vss 40f
Cend_n n vss 40f
.ends coil
