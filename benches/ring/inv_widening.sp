* inverter ring widened at a constant cell area: 11 stages of intrinsic thick-oxide inverters, 1 fF of wire each
* run in a folder that holds the kit's .spiceinit, with PDK_ROOT and PDK=ihp-sg13g2 set
.param k=1 cw=1f
.lib cornerMOShv.lib mos_tt

.subckt inv a y vdd vss
xn y a vss vss sg13_hv_nmos w={0.5u*k} l=0.45u
xp y a vdd vdd sg13_hv_pmos w={1.06u*k} l=0.40u
cw y vss {cw}
.ends

vdd vdd 0 3.3
x1 n1 n2 vdd 0 inv
x2 n2 n3 vdd 0 inv
x3 n3 n4 vdd 0 inv
x4 n4 n5 vdd 0 inv
x5 n5 n6 vdd 0 inv
x6 n6 n7 vdd 0 inv
x7 n7 n8 vdd 0 inv
x8 n8 n9 vdd 0 inv
x9 n9 n10 vdd 0 inv
x10 n10 n11 vdd 0 inv
x11 n11 n1 vdd 0 inv
.ic v(n1)=0 v(n2)=3.3 v(n3)=0 v(n4)=3.3 v(n5)=0 v(n6)=3.3 v(n7)=0 v(n8)=3.3 v(n9)=0 v(n10)=3.3 v(n11)=3.3

.control
set num_threads=1
foreach scale 1 1.5 2
  alterparam k=$scale
  reset
  tran 2p 20n
  meas tran first when v(n1)=1.65 rise=2
  meas tran last when v(n1)=1.65 rise=6
  let mhz = 4/(last-first)/1e6
  echo "k = $scale frequency_mhz = $&mhz"
end
.endc
.end
