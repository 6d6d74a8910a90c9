.subckt vco_core lp ln tail foot vss

* PMOS pair, n-well at the tail node
* 160/0.35 for about the NMOS gm, so the swing is symmetric; L 0.35 is the lvt minimum
xmp1 lp ln tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16
+ ad=46.4 as=46.4 pd=29.86 ps=29.86
xmp2 ln lp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16
+ ad=46.4 as=46.4 pd=29.86 ps=29.86

* NMOS pair
* lvt, because the standard pair leaves no stack headroom at ss and 1.62 V
xmn1 lp ln foot vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=19.86 ps=19.86
xmn2 ln lp foot vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=19.86 ps=19.86

.ends vco_core
