* -----------------------------------------------------------------------------
* coil.sp : differential spiral pi model, Q 11 at 4 GHz
* -----------------------------------------------------------------------------
.subckt coil A B SUB

* series branch
L1     A    mid   2.2n    $ 2.2 nH differential: the drawn qvco's wiring left 2.5 nH 0.3 GHz short of the top band
R1     mid  B     4.50    $ metal loss, set with the substrate path for Q = 11.0 at 4 GHz

* oxide and substrate, each end
Cox_a  A    sub_a 35f     $ half the spiral's area over the substrate
Rsub_a sub_a SUB  400
Cox_b  B    sub_b 35f
Rsub_b sub_b SUB  400
.ends coil
