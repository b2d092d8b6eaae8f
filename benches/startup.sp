startup: reference current after a supply ramp and after power-down release, in the whole pixel
.param vbl_v=0.65 vthl_v=0.72 vthh_v=0.78 inj_v=0.5
.include $ROOT/analog/pixel_analog.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp copy: supply from 0 to vdd in 1 us, pd low, fe_reset and preset from a logic
* whose supply ramps with it (high while the chain wakes)
vramp vddr 0 pwl(0 0 1u {vdd})
vfr fr_src 0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u 0)
vbr br_src 0 pwl(0 0 1u {vdd} 7u {vdd} 7.001u 0)
vlo lo 0 0
xr1 pdr lo vddr 0 sg13g2_buf_1
xr2 fer fr_src vddr 0 sg13g2_buf_1
xr3 bfr br_src vddr 0 sg13g2_buf_1
xramp vddr 0 inr injr vblr vthlr vthhr lo lo lo vddr lo lo lo vddr pdr fer bfr lo hlr hhr
+ inr cxr cxr sumr sumr yr yr shr shr pixel_analog
cdetr inr 0 100f
ileakr 0 inr 50p
vblr vblr_src 0 {vbl_v}
rblr vblr_src vblr 10k
vinjr injr 0 {inj_v}
vthlr vthlr 0 {vthl_v}
vthhr vthhr 0 {vthh_v}
xlr1 hlrl hlr vddr 0 sg13g2_buf_1
xlr2 hhrl hhr vddr 0 sg13g2_buf_1

* wake copy: supply ramped in 1 us, in power-down until 20 us, fe_reset to 23 us, preset to 26 us
vdda vdda 0 pwl(0 0 1u {vdd})
vpw pw_src 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vfw fw_src 0 pwl(0 {vdd} 23u {vdd} 23.001u 0)
vbw bw_src 0 pwl(0 {vdd} 26u {vdd} 26.001u 0)
xw1 pdw pw_src vdda 0 sg13g2_buf_1
xw2 few fw_src vdda 0 sg13g2_buf_1
xw3 bfw bw_src vdda 0 sg13g2_buf_1
xwake vdda 0 inw injw vblw vthlw vthhw lo lo lo vdda lo lo lo vdda pdw few bfw lo hlw hhw
+ inw cxw cxw sumw sumw yw yw shw shw pixel_analog
cdetw inw 0 100f
ileakw 0 inw 50p
vblw vblw_src 0 {vbl_v}
rblw vblw_src vblw 10k
vinjw injw 0 {inj_v}
vthlw vthlw 0 {vthl_v}
vthhw vthhw 0 {vthh_v}
xlw1 hlwl hlw vdda 0 sg13g2_buf_1
xlw2 hhwl hhw vdda 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save xramp.xbias.ref xwake.xbias.ref
tran 5n 45u 0 200n
wrdata startup.txt v(xramp.xbias.ref) v(xwake.xbias.ref)
.endc
.end
