* One fault a cell, hand-written for tests/test_wirecap.py
.subckt short_line A B
C1 A B 2f
C2 A B
.ends short_line

.subckt long_line A B
C1 A B 2f m=2
.ends long_line

.subckt continued A B
C1 A B 2f
+ m=2
.ends continued

.subckt bad_value A B
C1 A B 2q-15
.ends bad_value

.subckt zero A B
C1 A B 0
.ends zero

.subckt negative A B
C1 A B -1f
.ends negative

.subckt self A B
C1 A B 1f
C2 A A 1f
.ends self

.subckt other_device A B
C1 A B 1f
R1 A B 10
.ends other_device

.subckt one_name A B
C1 A B 1f
C2 a B 1f
.ends one_name

* twice: one cell defined two times
.subckt twice A B
C1 A B 1f
.ends
.subckt twice A B
C1 A B 2f
.ends
.subckt no_ends A B
C1 A B 1f
