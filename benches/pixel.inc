* pixel_analog with every loop closed
xpixel vdda vss in inj vbl vthl vthh tl0 tl1 tl2 tl3 th0 th1 th2 th3
+ pd_analog fe_reset preset csa_reset hit_l hit_h
+ in csa_x csa_x sum sum sh_y sh_y shaped shaped pixel_analog
