Assefil buffer headroom bench
* ============================================================================
* headroom.sp
* Saturation margin of each buffer's input device and tail
* ============================================================================

.include $ROOT/netlist/sections.spice

* The extracted core_q193 renumbers its devices, so the S3 buffers are read
* from copies of buffer_s3 on the same nodes. ngspice keeps the first
* buffer_s3 it reads and warns about this identical second one.
.include $ROOT/build/cells/buffer_s3.spice

* ----------------------------------------------------------------------------
* Supplies, bias, reference and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 100u
xbias ibias nbias vdd vss bias
* Ideal 0.9 V return, the virtual ground of the differential load
vreference vcm 0 0.9

vline0  b0  0 0
vline0n b0n 0 {vdd}
vline1  b1  0 0
vline1n b1n 0 {vdd}
vline2  b2  0 0
vline2n b2n 0 {vdd}
vline3  b3  0 0
vline3n b3n 0 {vdd}
vline4  b4  0 0
vline4n b4n 0 {vdd}

* ----------------------------------------------------------------------------
* Closed cascade as in the filter
* ----------------------------------------------------------------------------
rsource_p 0 coupled_p 50
ccouple_p coupled_p in_p 1n
rinput_p  in_p vcm 20k
xs1_p in_p s1_p s1_p mid1_p mid1_p nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xs2_p s1_p s2_p s2_p mid2_p mid2_p nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload_p out_p 0 1p
rload_p out_p vcm 10k

rsource_n 0 coupled_n 50
ccouple_n coupled_n in_n 1n
rinput_n  in_n vcm 20k
xs1_n in_n s1_n s1_n mid1_n mid1_n nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s1
xs2_n s1_n s2_n s2_n mid2_n mid2_n nbias b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss section_s2
cload_n out_n 0 1p
rload_n out_n vcm 10k

xs3 s2_p s2_n out_p out_n out_p out_n mid3_p mid3_n mid3_p mid3_n nbias
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vdd vss core_q193

* ----------------------------------------------------------------------------
* S3 buffers in their DC context
* ----------------------------------------------------------------------------
* Each copy sees the S3 buffer's input (S2's output through R1 and R2, which
* carry no DC current), its shared bias and its output load.
xs3_copy_p s2_p copy_p copy_p nbias vdd vss buffer_s3
rcopy_p copy_p vcm 10k
xs3_copy_n s2_n copy_n copy_n nbias vdd vss buffer_s3
rcopy_n copy_n vcm 10k

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op

* input devices and tails
set devices = ( xs1_p.xbuffer.xm1 xs1_p.xbuffer.xm5 xs1_n.xbuffer.xm1 xs1_n.xbuffer.xm5
+ xs2_p.xbuffer.xm1 xs2_p.xbuffer.xm5 xs2_n.xbuffer.xm1 xs2_n.xbuffer.xm5
+ xs3_copy_p.xm1 xs3_copy_p.xm5 xs3_copy_p.xm6 xs3_copy_p.xm9
+ xs3_copy_n.xm1 xs3_copy_n.xm5 xs3_copy_n.xm6 xs3_copy_n.xm9 )
set models = ( nfet_01v8_lvt nfet_01v8 nfet_01v8_lvt nfet_01v8
+ nfet_01v8_lvt nfet_01v8 nfet_01v8_lvt nfet_01v8
+ nfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8
+ nfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 )

let index = 1
foreach device $devices
  set model = $models[$&index]
  let vds = @m.{$device}.msky130_fd_pr__{$model}[vds]
  let vdsat = @m.{$device}.msky130_fd_pr__{$model}[vdsat]
  let headroom = 1000 * (vds - vdsat)
  echo "buffer device $device"
  echo "vds_v = $&vds"
  echo "vdsat_v = $&vdsat"
  echo "headroom_mv = $&headroom"
  let index = index + 1
end

* output common mode, as information
let common_mode = (v(out_p) + v(out_n)) / 2
echo "common_mode_v = $&common_mode"
.endc

.end
