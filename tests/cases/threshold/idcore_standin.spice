* Stand-in of idcore for the threshold bench's tests
*
* An ideal comparator with idcore's ports. Storage keeps LD while STORE_N is low, the decision
* is taken while LATCH is high, and DOUT is 1 where LD has risen from the stored level by more
* than threshold_rise_v after a decision of 1, or threshold_fall_v after a decision of 0. Storage
* also keeps the decision, as the one before the next. The load from VDD to LD is the shipped
* load, load_ohm, which the test sets with the two thresholds.

.subckt idcore
+ VDD VSS LD COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL0_N COL1_N COL2_N COL3_N COL4_N
+ COL5_N COL6_N COL7_N ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW0_N ROW1_N ROW2_N ROW3_N ROW4_N
+ ROW5_N ROW6_N ROW7_N STORE_N LATCH REG REG_N DOUT
Rload VDD LD {load_ohm}

* Storage of the level and of the decision before
Bstore store 0 v = v(VDD) - v(STORE_N)
Elevel level 0 LD 0 1
Sheld level held store 0 closed
Cheld held 0 1p
Ecopy copy 0 latched 0 1
Sprevious copy previous store 0 closed
Cprevious previous 0 1p

* Decision while LATCH is high
Bdecide decide 0 v = (v(LD) - v(held) > (v(previous) > 0.9 ? threshold_rise_v : threshold_fall_v)) ? 1.8 : 0
Slatch decide latched LATCH 0 closed
Clatched latched 0 1p
Edout DOUT 0 latched 0 1
.model closed sw vt=0.9 vh=0.1 ron=10 roff=1e12
.ends idcore
