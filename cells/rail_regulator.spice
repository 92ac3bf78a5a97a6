.subckt rail_reference ref pg vpa vss

* core mirror, the amplifier holding the drains of 1 and 2 equal so that the ratio needs no cascode
xmp1 a pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 b pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 ref pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pnp pair, 1 and 8 emitters, and the output's own pnp
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_0 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_1 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_2 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_3 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_4 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_5 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_6 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_7 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1 b e8 vss sky130_fd_pr__res_high_po w=1.41 l=40
* 377 um for the flattest output from -40 to 85 C, about 1.223 V
xr2 ref e3 vss sky130_fd_pr__res_high_po w=1.41 l=377
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* amplifier, inputs near 0.7 V, its second stage feeding the mirror's diode
xmtail tail pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin_a load a tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmin_b out b tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmload_diode load load vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload_copy out load vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsecond pg out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdiode pg pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller capacitor across the second stage, since the amplifier's gate loads put a slow pole on pg
xccomp out pg sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start-up, a weak pull-up holding the kick on until the output rises
xmstart_pull start vss vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmstart_sense start ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstart_kick pg start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rail_reference

.subckt rail_divider top tap vss
* 23 of 35 units, 1.858 V on the rail for 1.221 V of reference
xunit0 top upper1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit1 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit2 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit3 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit4 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit5 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit6 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit7 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit8 upper8 upper9 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit9 upper9 upper10 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit10 upper10 upper11 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit11 upper11 tap vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit12 tap lower1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit13 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit14 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit15 lower3 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit16 lower4 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit17 lower5 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit18 lower6 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit19 lower7 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit20 lower8 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit21 lower9 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit22 lower10 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit23 lower11 lower12 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit24 lower12 lower13 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit25 lower13 lower14 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit26 lower14 lower15 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit27 lower15 lower16 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit28 lower16 lower17 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit29 lower17 lower18 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit30 lower18 lower19 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit31 lower19 lower20 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit32 lower20 lower21 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit33 lower21 lower22 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit34 lower22 vss vss sky130_fd_pr__res_high_po w=1.41 l=4
.ends rail_divider

.subckt track_divider top tap vss
* 40 of 61 units, 0.998 of vdd against the rail's divider
xunit0 top upper1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit1 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit2 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit3 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit4 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit5 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit6 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit7 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit8 upper8 upper9 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit9 upper9 upper10 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit10 upper10 upper11 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit11 upper11 upper12 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit12 upper12 upper13 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit13 upper13 upper14 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit14 upper14 upper15 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit15 upper15 upper16 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit16 upper16 upper17 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit17 upper17 upper18 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit18 upper18 upper19 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit19 upper19 upper20 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit20 upper20 tap vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit21 tap lower1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit22 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit23 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit24 lower3 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit25 lower4 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit26 lower5 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit27 lower6 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit28 lower7 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit29 lower8 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit30 lower9 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit31 lower10 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit32 lower11 lower12 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit33 lower12 lower13 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit34 lower13 lower14 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit35 lower14 lower15 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit36 lower15 lower16 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit37 lower16 lower17 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit38 lower17 lower18 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit39 lower18 lower19 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit40 lower19 lower20 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit41 lower20 lower21 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit42 lower21 lower22 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit43 lower22 lower23 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit44 lower23 lower24 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit45 lower24 lower25 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit46 lower25 lower26 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit47 lower26 lower27 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit48 lower27 lower28 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit49 lower28 lower29 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit50 lower29 lower30 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit51 lower30 lower31 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit52 lower31 lower32 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit53 lower32 lower33 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit54 lower33 lower34 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit55 lower34 lower35 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit56 lower35 lower36 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit57 lower36 lower37 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit58 lower37 lower38 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit59 lower38 lower39 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit60 lower39 vss vss sky130_fd_pr__res_high_po w=1.41 l=4
.ends track_divider

.subckt mode_divider top tap bottom vss
* 13 of 20 units, the reference at vdd 1.878 V, low enough that the rail, which follows vdd below it, and the
* 50 mV by which its switching nodes overshoot it stay within the thin-oxide rating
xunit0 top upper1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit1 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit2 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit3 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit4 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit5 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit6 upper6 tap vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit7 tap lower1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit8 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit9 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit10 lower3 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit11 lower4 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit12 lower5 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit13 lower6 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit14 lower7 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit15 lower8 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit16 lower9 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit17 lower10 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit18 lower11 lower12 vss sky130_fd_pr__res_high_po w=1.41 l=4
xunit19 lower12 bottom vss sky130_fd_pr__res_high_po w=1.41 l=4
.ends mode_divider

.subckt rail_amplifier fb ref track vdd_mode pg drive low vdd vpa vss

* mode, high once vdd rises past 1.87 V and until it falls below 1.82 V
* twice the bandgap's branch current, about 11 uA at typical, so that the default pull-up is a small share
xmc_tail mode_tail pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc_vdd mode_mirror vdd_mode mode_tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc_ref mode_out ref mode_tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc_diode mode_mirror mode_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_copy mode_out mode_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a weak pull-up holds the high mode until the bias is up, so that the thin-oxide device below stays off. Its
* current is an offset of the comparator, so four devices in series keep it near 0.3 uA: one alone drew 1.3 to
* 2.2 uA and moved the change from 1.878 V down to 1.70 to 1.85 V over the corners
xmc_default0 mode_out vss default1 vpa sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc_default1 default1 vss default2 vpa sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc_default2 default2 vss default3 vpa sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc_default3 default3 vss vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc_low_p low mode_out vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc_low_n low mode_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc_high_p high low vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc_high_n high low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrators, fb against ref above the threshold and against track below it; the second has 30 times the current
* because the pass devices give the loop little gain with a drop of a few mV
xmxref_switch xref_top low vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxref_tail xref_tail pg xref_top vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmxref_fb xref_mirror fb xref_tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmxref_set integ ref xref_tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmxref_diode xref_mirror xref_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxref_copy integ xref_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxtrack_switch xtrack_top high vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxtrack_tail xtrack_tail pg xtrack_top vpa sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmxtrack_fb xtrack_mirror fb xtrack_tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmxtrack_set integ track xtrack_tail vpa sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmxtrack_diode xtrack_mirror xtrack_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmxtrack_copy integ xtrack_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcintegral integ vpa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* base of the load resistor, the integrator's output shifted up
xmbase_source base pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmbase_follow vss integ base base sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcbase base vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* level shift
xmfb_source fb_high pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmfb_follow vss fb fb_high fb_high sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref_source ref_high pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmref_follow vss ref ref_high ref_high sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias
xmbias_feed nbias pg vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbias_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* proportional stage, a gain near 4, since the pass device is near saturation above the threshold
xmp_tail p_tail nbias p_bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmp_switch p_bottom high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_fb vpa fb_high p_source_fb vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp_set amp ref_high p_source_set vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrp_fb p_source_fb p_tail vss sky130_fd_pr__res_high_po w=1.41 l=4
xrp_set p_source_set p_tail vss sky130_fd_pr__res_high_po w=1.41 l=4
xmp_load_switch p_load_top low vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_load amp pg p_load_top vpa sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xrload amp base vss sky130_fd_pr__res_high_po w=1.41 l=140

* follower
xmfollow vdd amp drive vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmsink drive nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

.ends rail_amplifier

.subckt rail_regulator vdd vpa rail sense vss

xreference ref pg vpa vss rail_reference
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsense sense fb vss rail_divider
xmode vdd vdd_mode mode_bottom vss mode_divider

* hysteresis: the high mode puts a 21st unit under the tap (14 of 21), 28 mV at the comparator and about 45 mV of
* vdd. Each change kicks ref through pg, and the swing back that opposes the new mode reaches 11 to 15 mV a few
* hundred ns later. One unit keeps the falling change above the 1.8 V of the typical corner, where an operating
* point inside the band could take either mode. The switch is wide, so that its resistance moves the rising change
* by only a few mV
xrhysteresis mode_bottom vss vss sky130_fd_pr__res_high_po w=1.41 l=4
xmhysteresis mode_bottom low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xtrack vdd track vss track_divider
xctrack track vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xamplifier fb ref track vdd_mode pg drive low vdd vpa vss rail_amplifier

* pass device, which regulates above the threshold with 40 to 120 mV across it
xpass rail drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3200 l=0.5 nf=64 ad=928 as=928 pd=6400.58 ps=6400.58

* below the threshold a thin-oxide device joins the pass device and the loop holds the rail 0.2 % below vdd, so
* that the rail's source is about an ohm and a code step settles in a few ns without the loop, which only trims the
* drop; 20000 um keeps the loop out of its limit at full code at slow_hot. Above the threshold its gate is at vdd,
* since it would see the whole of vdd 1.98 V from gate to source when on
xmstiff_on stiff_gate low drive vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstiff_off stiff_gate low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstiff rail stiff_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20000 l=0.15 nf=400 ad=5800 as=5800 pd=40116 ps=40116

* about 1 mA, the lightest load of the loop above the threshold, and 1 mA more below it, so that a step to
* full code is a smaller share of the rail's current and moves it less
xrbleed rail vss vss sky130_fd_pr__res_high_po w=5.73 l=28
xmbleed_low bleed_low low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrbleed_low rail bleed_low vss sky130_fd_pr__res_high_po w=5.73 l=28

.ends rail_regulator
