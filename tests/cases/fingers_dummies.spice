* The two end dummies of one row, the second extracted with drain and source swapped
.subckt row track vss
X0 track vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 vss vss track vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
.ends
