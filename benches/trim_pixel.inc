* pixel_analog with every loop closed and trim bits of its own, each through 1k from
* bitl0_src .. bith3_src; the trim resistors of fixture.inc stay unconnected
xpixel vdda vss in inj vbl vthl vthh bitl0 bitl1 bitl2 bitl3 bith0 bith1 bith2 bith3
+ pd_analog fe_reset preset csa_reset hit_l hit_h
+ in csa_x csa_x sum sum sh_y sh_y shaped shaped pixel_analog
rbitl0 bitl0_src bitl0 1k
rbitl1 bitl1_src bitl1 1k
rbitl2 bitl2_src bitl2 1k
rbitl3 bitl3_src bitl3 1k
rbith0 bith0_src bith0 1k
rbith1 bith1_src bith1 1k
rbith2 bith2_src bith2 1k
rbith3 bith3_src bith3 1k
