* bench periphery: wordline driver with its lumped wordline, output load, held rows

* one row: nand(WLEN, SEL) and three inverters on VDDWL, then the wordline of
* 128 cells lumped as a pi: 124 cells' pass gates and the Metal1 run as cparasitic
* (124 x 2 x 0.9 fF + 190 um x 0.2 fF/um, estimate) around an rsil strap
.subckt wlrow WLEN SEL WL VDDWL VSS
xp1 n WLEN VDDWL VDDWL sg13_lv_pmos w=0.5u l=0.13u ng=1
xp2 n SEL VDDWL VDDWL sg13_lv_pmos w=0.5u l=0.13u ng=1
xn1 n WLEN m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xn2 m SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3 a n VDDWL VDDWL sg13_lv_pmos w=1u l=0.13u ng=1
xn3 a n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4 b a VDDWL VDDWL sg13_lv_pmos w=3u l=0.13u ng=1
xn4 b a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xp5 d b VDDWL VDDWL sg13_lv_pmos w=8u l=0.13u ng=4
xn5 d b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xc1 d VSS cparasitic c=130f
xr d WL VSS rsil w=1u l=20u b=0 m=1
xc2 WL VSS cparasitic c=130f
.ends

* a row the bench never selects: its driver holds the wordline at VSS
.subckt wlheld WL VDDWL VSS
xn WL VDDWL VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends

* four copies of the latch's output inverter
.subckt fo4 A VDDL VSS
xp1 y1 A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xn1 y1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 y2 A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xn2 y2 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3 y3 A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xn3 y3 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4 y4 A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
xn4 y4 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
