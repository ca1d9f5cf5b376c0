* ==============================================================================
* ref_driver.sp
* Two-stage reference switch driver for one DAC capacitor
* ==============================================================================
* in high puts out at VREFP. size counts final-stage fingers and is set for
* each capacitor in the top level.

.subckt ref_driver in out vdd vss vrefp vrefn size=1

* sizes
.param wn2 = {0.7u*size}             $ 2.4 kohm a finger at ss, 1.14 V (nmos L 0.13 um table)
.param wp2 = {1.8u*size}             $ 2.5 kohm a finger, matched to the nmos
.param wn1 = {max(0.5u, 0.15u*size)} $ about 40 ps into 1.5 fF of final-stage gate a finger
.param wp1 = {max(1.0u, 0.4u*size)}  $ balanced rise and fall of the predriver

* predriver on VDD
xmp1 mid in vdd vdd sg13_lv_pmos w={wp1} l=0.13u as={0.34u*wp1} ad={0.34u*wp1} ps={2*wp1+0.68u} pd={2*wp1+0.68u}
xmn1 mid in vss vss sg13_lv_nmos w={wn1} l=0.13u as={0.34u*wn1} ad={0.34u*wn1} ps={2*wn1+0.68u} pd={2*wn1+0.68u}

* final stage on the references, 0.15 ns into about 60 fF of array a finger
xmp2 out mid vrefp vdd sg13_lv_pmos w={wp2} l=0.13u ng={size} as={0.2u*wp2} ad={0.2u*wp2} ps={wp2+0.68u*size} pd={wp2+0.68u*size}
xmn2 out mid vrefn vss sg13_lv_nmos w={wn2} l=0.13u ng={size} as={0.2u*wn2} ad={0.2u*wn2} ps={wn2+0.68u*size} pd={wn2+0.68u*size}

* wire loads
xwire_mid mid vss cparasitic c=2f

.ends ref_driver
