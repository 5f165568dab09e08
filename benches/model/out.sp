bielec model out: copy ratio, conductances and bias of the output stage
*------------------------------------------------------------------------------
* out.sp
* Output stage and CMFB at the amplifier's operating point
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include params.spice

* G, F, OUT and the CMFB's output held at their operating levels
Vgp   gp    0 dc {v_gp}   ac 0.5
Vgn   gn    0 dc {v_gn}   ac -0.5
Vfp   fp    0 dc {v_fp}   ac 0
Vfn   fn    0 dc {v_fn}   ac 0
Voutp outp  0 dc {v_outp} ac 0
Voutn outn  0 dc {v_outn} ac 0
Vcm   vcmfb 0 dc {v_vcmfb}
Vref  vref  0 dc {v_vref}
Vpb   pb    0 dc {v_pb}
Vdd   vdd   0 dc {vdd}

xout  gp gn fp fn outp outn pb vcmfb vdd 0 bielec_out
xcmfb outp outn vref pb vcmfb vdd 0 bielec_cmfb

.control
set num_threads=1

* results kept in the constant plot, which every analysis can read
let held = vector(2)

* Mo2 over Mo1 for a differential step on G
ac lin 1 1k 1k
let copy = real((i(voutp) - i(voutn))/(i(vfp) - i(vfn)))
echo "copy = $&copy"

* conductance at F and at OUT, per side, for differential drive
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
alter @vfp[acmag] = 0.5
alter @vfn[acmag] = -0.5
ac lin 1 1k 1k
let gf = -real(i(vfp) - i(vfn))
echo "g_f_s = $&gf"
alter @vfp[acmag] = 0
alter @vfn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = -0.5
ac lin 1 1k 1k
let gout = -real(i(voutp) - i(voutn))
echo "g_out_s = $&gout"

* Mo2's bias, the clip level of the class-A output
op
let held[0] = i(voutp)
let held[1] = i(voutn)
alter vgp dc = 0
alter vgn dc = 0
op
let iclip = (abs(i(voutp) - held[0]) + abs(i(voutn) - held[1]))/2
echo "i_clip_a = $&iclip"
.endc
.end
