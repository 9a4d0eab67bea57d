* The same two dummies with no junction written on their vss side
.subckt row track vss
X0 track vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u
X1 vss vss track vss sg13_lv_nmos ad=0 pd=0 as=0.38p ps=2.38u w=2u l=0.13u
.ends
