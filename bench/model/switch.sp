Assefil C1 switch bench for the model
* ============================================================================
* switch.sp
* On-resistance of each C1 unit switch over the swing
* ============================================================================

* capbank_s3c1 is a child of the drawn cell core_q193, not a cell of its own,
* so its schematic netlist is included here, as in bench/switch.sp.
.include $ROOT/build/cells/capbank_s3c1.spice

* ----------------------------------------------------------------------------
* Supply and code lines
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vcommon common 0 0.9

* Code 31, every switch on
vline  on  0 {vdd}
vlinen off 0 0

* ----------------------------------------------------------------------------
* C1 banks of S1, S2 and S3 at code 31
* ----------------------------------------------------------------------------
* Both plates sit on the swept voltage, which stands for the follower's
* output, where the gates sit. The probe current enters the bit 0 unit's
* plate node and can only leave through that unit's gate, so the node rises
* by Ron times 1 uA.
xs1c1 common common on on on on on off off off off off 0 capbank_s1c1
iprobe1 0 xs1c1.n0 1u

xs2c1 common common on on on on on off off off off off 0 capbank_s2c1
iprobe2 0 xs2c1.n0 1u

xs3c1 common common on on on on on off off off off off 0 capbank_s3c1
iprobe3 0 xs3c1.n0 1u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save common xs1c1.n0 xs2c1.n0 xs3c1.n0

* 0.5 to 1.3 V, beyond the followers' swing both ways
dc vcommon 0.5 1.3 0.01
let ron1 = (v(xs1c1.n0) - v(common)) / 1u
let ron2 = (v(xs2c1.n0) - v(common)) / 1u
let ron3 = (v(xs3c1.n0) - v(common)) / 1u
wrdata switch_ron.txt ron1 ron2 ron3
.endc

.end
