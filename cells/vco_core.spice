.subckt vco_core lp ln tail foot tail_s foot_s vss

* FIXED PAIR
* Runs on every code. 60% of the pair that the bottom bands need: at the top bands the tank
* loss is lowest and the full pair's noise conductance set F near 16 at 2.9 GHz.
* PMOS 96/0.35 for about the NMOS gm, so the swing is symmetric; L 0.35 is the lvt minimum.
* lvt NMOS, because the standard pair leaves no stack headroom at ss and 1.62 V.
xmp1 lp ln tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12
+ ad=27.84 as=27.84 pd=23.4 ps=23.4
xmp2 ln lp tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12
+ ad=27.84 as=27.84 pd=23.4 ps=23.4
xmn1 lp ln foot vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12
+ ad=13.92 as=13.92 pd=15.4 ps=15.4
xmn2 ln lp foot vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12
+ ad=13.92 as=13.92 pd=15.4 ps=15.4

* SWITCHED SECTION
* The other 40%, on from code 8 down to 2.1 GHz, where the band's own loss needs the whole
* pair for a start-up margin of 2 at ff_hot. Its sources reach tail and foot through switches
* in the tail and footer blocks.
xmp3 lp ln tail_s tail_s sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8
+ ad=18.56 as=18.56 pd=20.9 ps=20.9
xmp4 ln lp tail_s tail_s sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8
+ ad=18.56 as=18.56 pd=20.9 ps=20.9
xmn3 lp ln foot_s vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=9.28 as=9.28 pd=12.9 ps=12.9
xmn4 ln lp foot_s vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=9.28 as=9.28 pd=12.9 ps=12.9

.ends vco_core
