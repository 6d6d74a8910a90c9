* Lumped differential coil for the benches, never part of the IP
* 3.0 nH with Q = omega L / R = 10 at 2.4 GHz and 27 C (4.52 ohm in all), which reads Q = 9.7 at
* the terminals with the 20 fF across and 40 fF per end. tc1 is copper's.
* noise=1 puts the thermal noise of the coil's own series resistance, at the run's temperature,
* in series with it as a seeded trrandom source, so start-up is neither kicked nor left balanced.
.subckt coil lp ln vss noise=0
lcoil1 lp mid 1.5n
rcoil1 mid mid2 2.26 tc1=3.9e-3
bnoise mid2 mid3 v={noise*v(unit)*sqrt(4*1.380649e-23*(temper+273.15)*4.52*(1+3.9e-3*(temper-27))/(2*10p))}
vunit unit 0 dc 0 trrandom(2 10p 0 1 0)
rcoil2 mid3 mid4 2.26 tc1=3.9e-3
lcoil2 mid4 ln 1.5n
ccoil lp ln 20f
cend1 lp vss 40f
cend2 ln vss 40f
.ends coil
