Assefil core_q193 loop-gain bench
* ============================================================================
* core_loop.sp
* Loop gain of the drawn S3's positive buffer
* ============================================================================
* The cell alone, driven as S2's buffer drives it. The positive buffer's loop
* is opened at fb, and pos is held at AC ground, as bench/loop.sp does in the
* whole cascade. The negative half stays closed.

.param code = 0

* ----------------------------------------------------------------------------
* Supplies, bias and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 0.9

* Bias as in cells/bias.sch, from kit devices, since only core_q193 is listed.
ireference vdd nbias_source 100u
xdiode nbias_source nbias_source vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=56 nf=2
+ ad=8.12 as=16.24 pd=56.58 ps=113.16 nrd=0.0052 nrs=0.0052
xfilter nbias nbias_source vss sky130_fd_pr__res_high_po W=2 L=4.925
xhold nbias vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

vline0  b0  0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vline0n b0n 0 {vdd - vdd * (floor(code / 1) - 2 * floor(code / 2))}
vline1  b1  0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vline1n b1n 0 {vdd - vdd * (floor(code / 2) - 2 * floor(code / 4))}
vline2  b2  0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vline2n b2n 0 {vdd - vdd * (floor(code / 4) - 2 * floor(code / 8))}
vline3  b3  0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vline3n b3n 0 {vdd - vdd * (floor(code / 8) - 2 * floor(code / 16))}
vline4  b4  0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vline4n b4n 0 {vdd - vdd * (floor(code / 16) - 2 * floor(code / 32))}

* ----------------------------------------------------------------------------
* Source and load
* ----------------------------------------------------------------------------
* 120 Ohm is near the Rout of S2's 1 mA follower.
vsource_p source_p 0 0.9
vsource_n source_n 0 0.9
rsource_p source_p in_p 120
rsource_n source_n in_n 120

cload_p out_p 0 1p
rload_p out_p vcm 10k
cload_n out_n 0 1p
rload_n out_n vcm 10k

* ----------------------------------------------------------------------------
* Device under test, positive loop open
* ----------------------------------------------------------------------------
* fb reaches out through 1 GH, so the operating point is kept, and the test
* signal enters fb through 1 F. pos sits on mid at DC and on 1 F to ground.
xdut in_p in_n out_p out_n fb_p out_n mid_p mid_n pos_p mid_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

lfeedback out_p fb_p 1g
cinject   fb_p inject 1
vinject   inject 0 dc 0 ac 1
lhold     mid_p pos_p 1g
chold     pos_p 0 1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
save out_p fb_p
foreach code 0 31
  alterparam code=$code
  reset
  ac dec 100 1e5 2e10
  let loop = -v(out_p) / v(fb_p)
  let magnitude = vdb(loop)
  let phase = 180 + 180 / pi * cph(loop)
  meas ac crossing when magnitude = 0 fall = 1
  meas ac margin find phase at = crossing
  let ugb = crossing / 1e9
  echo "positive buffer at code $code"
  echo "ugb_ghz = $&ugb"
  echo "phase_margin_deg = $&margin"
end
.endc

.end
