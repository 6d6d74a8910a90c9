* Lumped differential coil for the benches, never part of the IP
* 3.0 nH, Q = 10 at 2.4 GHz (4.52 ohm in series), 20 fF across, 40 fF per end
.subckt coil lp ln vss
lcoil1 lp mid 1.5n
rcoil1 mid mid2 2.26 tc1=3.9e-3
lcoil2 mid2 ln 1.5n
ccoil lp ln 20f
cend1 lp vss 40f
cend2 ln vss 40f
.ends coil
