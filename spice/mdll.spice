* jalousie-clock core

.subckt mdll ref_pad clk_out mon_clk vctrl mult0 mult1 band0 band1 band2 band3 trim0 trim1 trim2 trim3
+ inj_en free_run pfd_en preset acq_up acq_dn bias_en early late ref_lost vdd vss
.param cint=7.8p

xrefin ref_pad ref ref_pfd vdd vss refin
xbias ref bias_en icp iamp iline vpre vdd vss bias
xpfd ref_pfd fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb acq_up acq_dn preset trim0 trim1 trim2 trim3 icp vpre vctrl rep vbp vdd vss cp
xamp rep vctrl vbp iamp vdd vss opamp
xline x line t1 t2 t3 vctrl vpre iline preset band0 band1 band2 band3 vdd vss dline
xmux line ref sel selb x vdd vss injmux
xsel t1 t2 t3 line mult0 mult1 inj_en free_run sel selb fb vdd vss selcnt
xwin up dn early late vdd vss lockwin
xdet ref ref_lost vdd vss refdet
xbuf x clk_out vdd vss outbuf
xpre clk_out mon_clk vdd vss prescaler

* loop filter, sized from the measured N*K_D and Icp for G near 0.234 at tt
cint vctrl vss {cint*cscale}

* wire load
cw1 ref vss {cwire*cscale}
cw2 ref_pfd vss {cwire*cscale}
cw3 fb vss {cwire*cscale}
cw4 up vss {cwire*cscale}
cw5 upb vss {cwire*cscale}
cw6 dn vss {cwire*cscale}
cw7 dnb vss {cwire*cscale}
cw8 icp vss {cwire*cscale}
cw9 iamp vss {cwire*cscale}
cw10 vpre vss {cwire*cscale}
cw11 rep vss {cwire*cscale}
cw12 vbp vss {cwire*cscale}
cw13 x vss {cwire*cscale}
cw14 line vss {cwire*cscale}
cw15 t1 vss {cwire*cscale}
cw16 t2 vss {cwire*cscale}
cw17 t3 vss {cwire*cscale}
cw18 sel vss {cwire*cscale}
cw19 selb vss {cwire*cscale}
cw20 clk_out vss {cwire*cscale}
cw21 mon_clk vss {cwire*cscale}
cw22 early vss {cwire*cscale}
cw23 late vss {cwire*cscale}
cw24 ref_lost vss {cwire*cscale}
cw25 iline vss {cwire*cscale}
cw26 trim0 vss {cwire*cscale}
cw27 trim1 vss {cwire*cscale}
cw28 trim2 vss {cwire*cscale}
cw29 trim3 vss {cwire*cscale}
.ends
