* Lumped differential coil for the benches, never part of the IP
* 3.0 nH with Q = omega L / R = 10 at 2.4 GHz and 27 C (4.52 ohm in all), which reads Q = 9.7 at
* the terminals with the 20 fF across and 40 fF per end. tc1 is copper's.
.subckt coil lp ln vss
xwinding lp ln vss a a coil_winding
.ends coil

* NOISY COIL
* The thermal noise of the coil's own series resistance at the run's temperature, as a seeded
* trrandom source held for 40 ps, so that start-up is neither kicked nor left balanced. The hold
* shapes the density by sinc^2, 0.2 dB down at 3 GHz. Every sample is a breakpoint that costs about
* three time points, so a 10 ps hold doubled the points of a start-up run. Kept out of the quiet
* coil, because its breakpoints stall a kicked sweep run. The samples start 3 ps late so that
* none falls on a bench edge: two breakpoints a rounding error apart leave ngspice steps shorter
* than the time column's printed resolution.
.subckt coil_noisy lp ln vss
xwinding lp ln vss a b coil_winding
bnoise a b v={v(unit)*sqrt(4*1.380649e-23*(temper+273.15)*4.52*(1+3.9e-3*(temper-27))/(2*40p))}
vunit unit 0 dc 0 trrandom(2 40p 3p 1 0)
.ends coil_noisy

.subckt coil_winding lp ln vss a b
lcoil1 lp mid 1.5n
rcoil1 mid a 2.26 tc1=3.9e-3
rcoil2 b mid2 2.26 tc1=3.9e-3
lcoil2 mid2 ln 1.5n
ccoil lp ln 20f
cend1 lp vss 40f
cend2 ln vss 40f
.ends coil_winding
