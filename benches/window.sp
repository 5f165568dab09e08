bielec window: release handshake and window length
*------------------------------------------------------------------------------
* window.sp
* Release handshake and timer from power-up
*------------------------------------------------------------------------------
.param change=0 case=0 whole=1

* Cases: 0 RANGE from A to B at the time change (none at 0), 1 and 2 the same
* at 1 ms and 3 ms, 3 A to B at 1 ms and back at 3 ms, 4 A to B while ACK is
* high, 5 and 6 EN low for 200 us from a time while REQ or ACK is high, 7 a
* supply ramp of 1 ms. The control block times cases 4 to 6 from a first run.
.param ab_time = {case==1 ? 1e-3 : case==2 ? 3e-3 : case==3 ? 1e-3 : change}
.param ba_time = {case==3 ? 3e-3 : 0}
.param ramp = {case==7 ? 1e-3 : 10e-6}
.param ab_edge = {ab_time > 0 ? ab_time : 1}
.param ba_edge = {ba_time > 0 ? ba_time : 2}

* supply and reference current as in the amplifier's benches
Vsup vsup 0 pwl(0 0 {ramp} {vdd})
Rsup vsup vdd 1
Iref 0 ibias 1u
Rref ibias 0 100meg
Cref ibias 0 1p

* EN and RANGE from kit inverters
Ven en_n 0 pwl(0 0 1 0 1.0001 {vdd} 1.0002 {vdd} 1.0003 0)
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 pwl(0 {vdd} {ab_edge} {vdd} {ab_edge+10n} 0 {ba_edge} 0 {ba_edge+10n} {vdd})
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

Xctrl en range rdy ack ben sela selb req vdd 0 bielec_ctrl
Xbias ibias ben req pb nb vref rdy ack soft vdd 0 bielec_bias

*------------------------------------------------------------------------------
* Loads of the amplifier
*------------------------------------------------------------------------------

* PB sources: stage 1, I_F, I_C, compensation followers, CMFB tails
XLsp  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=21   L=8 ad=6.09  as=6.09  pd=42.58 ps=42.58
XLsn  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=21   L=8 ad=6.09  as=6.09  pd=42.58 ps=42.58
XLfp  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=30   L=8 ad=8.7   as=8.7   pd=60.58 ps=60.58
XLfn  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=30   L=8 ad=8.7   as=8.7   pd=60.58 ps=60.58
XLcp  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24   L=8 ad=6.96  as=6.96  pd=48.58 ps=48.58
XLcn  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=24   L=8 ad=6.96  as=6.96  pd=48.58 ps=48.58
XLbp  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=12   L=2 ad=3.48  as=3.48  pd=24.58 ps=24.58
XLbn  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=12   L=2 ad=3.48  as=3.48  pd=24.58 ps=24.58
XLtp  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=6.4  L=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
XLtn  0 pb vdd vdd sky130_fd_pr__pfet_01v8 W=6.4  L=8 ad=1.856 as=1.856 pd=13.38 ps=13.38

* NB: the G sinks and the NB capacitor of stage 2
XLkp  vdd nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLkn  vdd nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcnb nb 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* SOFT: the four release channel units, F near VREF
XLr1  vref soft vref vref sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLr2  vref soft vref vref sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLr3  vref soft vref vref sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLr4  vref soft vref vref sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Fine segments
*------------------------------------------------------------------------------

* Inside each segment the step is held at a few ns, below the 10 ns that the
* post script requires near every edge, by the truncation error of two 1 fF
* capacitors driven at 5.5 MHz in quadrature. No breakpoint train is used,
* since each breakpoint restarts the integration. The control block places the
* segments over the edges of REQ, ACK, SELA, SELB and EN, and a segment at 1 s
* lies beyond every run.
Vw1   w1   0    pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw2   w2   w1   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw3   w3   w2   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw4   w4   w3   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw5   w5   w4   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw6   w6   w5   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw7   w7   w6   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw8   w8   w7   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw9   w9   w8   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw10  w10  w9   pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw11  w11  w10  pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw12  w12  w11  pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw13  w13  w12  pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw14  w14  w13  pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw15  w15  w14  pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Vw16  w16  w15  pwl(0 0 1 0 1.0001 1 2 1 2.0001 0)
Rw   w16 0 1meg
Bsin fine_s 0 V = v(w16)*sin(2*pi*5.5e6*time)
Csin fine_s 0 1f
Bcos fine_c 0 V = v(w16)*cos(2*pi*5.5e6*time)
Ccos fine_c 0 1f

* Up to 2.5 ms after the last stimulus the same scheme at 70 kHz holds the step
* near 1.5 us, so that a whole run steps through its handshakes as a short one
* does and its edges land where the run before put their segments.
Vmed med 0 pwl(0 1 1 1 1.0001 0)
Rmed med 0 1meg
Bmsin medium_s 0 V = v(med)*sin(2*pi*70e3*time)
Cmsin medium_s 0 1f
Bmcos medium_c 0 V = v(med)*cos(2*pi*70e3*time)
Cmcos medium_c 0 1f

* Gear, a charge tolerance below the 1 fC that a latch node holds, and a tight
* relative tolerance, so that no step spans the ns between ACK and REQ
.options method=gear chgtol=1e-16 reltol=1e-4

* case settings for the control block
Vcase   case_node   0 {case}
Vchange change_node 0 {change}
Vwhole  whole_node  0 {whole}
.csparam case_run = {case}
.csparam whole_run = {whole}
.csparam vdd_run = {vdd}
.csparam ramp_run = {ramp}
.csparam ab_run = {ab_time}
.csparam ba_run = {ba_time}

.control
set num_threads=1

save v(vdd) v(en) v(range) v(rdy) v(req) v(ack) v(sela) v(selb) v(soft)
save v(xctrl.seen_a_n) v(xctrl.seen_b_n) v(xbias.timer) v(xbias.level)

* Vectors made before the first run live in the constant plot and outlast
* every run, so each one that the runs share is made here.
let last = ramp_run
let stop = 0
let step_max = 0
let lows = vector(64)
let highs = vector(64)
let count = 0
let above = 0
let points = 0
let index = 0
let event = 0
let edge_a = 0
let edge_b = 0
let edge_c = 0
let edge_d = 0
let req_up = 0
let ack_up = 0
let ack_down = 0
let starts = vector(16)*0 + 1
let ends = vector(16)*0 + 2
let used = 0
let slot = 0
let other = 0
let near = 0
let runs = 0
let covered = 0
let nominal = vdd_run
let whole = whole_run
let cased = case_run
let ab = ab_run
let ba = ba_run
let off = 0
let planned = 0
if ab_run > last
  let last = ab_run
end
if ba_run > last
  let last = ba_run
end

* First run: coarse, through the handshakes of the stimulus
let stop = last + 2.5e-3
let step_max = 50u
let edge_a = stop
let edge_b = stop*1.00002
alter @vmed[pwl] = [ 0 1 $&edge_a 1 $&edge_b 0 ]
tran 1u $&stop 0 $&step_max

* Edges of REQ, ACK and the latches' other inputs (SELA, SELB, EN): the samples
* either side of each crossing of half the supply, counted once the supply is
* above half its nominal value. A closed latch whose data moves within one
* coarse step can settle in the wrong state, so its inputs need fine steps too.
let count = 0
foreach signal req ack sela selb en
  let above = (v($signal) gt 0.5*v(vdd)) * (v(vdd) gt 0.5*nominal)
  let points = length(above)
  let index = 1
  while index lt points
    if above[index] ne above[index-1]
      if count lt 64
        let lows[count] = time[index-1]
        let highs[count] = time[index]
      end
      let count = count + 1
    end
    let index = index + 1
  end
end

* Cases 4 to 6 take their event from the first request: the middle of ACK high
* (4 and 6), or of REQ high before ACK (5).
if (case_run ge 4) & (case_run le 6)
  let above = (v(req) gt 0.5*v(vdd)) * (v(vdd) gt 0.5*nominal)
  let points = length(above)
  let index = 1
  while index lt points
    if (req_up eq 0) & (above[index] gt above[index-1])
      let req_up = time[index]
    end
    let index = index + 1
  end
  let above = (v(ack) gt 0.5*v(vdd)) * (v(vdd) gt 0.5*nominal)
  let index = 1
  while index lt points
    if (ack_up eq 0) & (above[index] gt above[index-1])
      let ack_up = time[index]
    end
    if (ack_up gt 0) & (ack_down eq 0) & (above[index] lt above[index-1])
      let ack_down = time[index]
    end
    let index = index + 1
  end
  let event = 0.5*(ack_up + ack_down)
  if case_run eq 5
    let event = 0.5*(req_up + ack_up)
  end
  let last = event
  let edge_a = event*1.00002
  let edge_b = event + 200u
  let edge_c = edge_b*1.00002
  if case_run eq 4
    alter @vrg[pwl] = [ 0 $&nominal $&event $&nominal $&edge_a 0 2 0 2.0001 $&nominal ]
  else
    let last = event + 200u
    alter @ven[pwl] = [ 0 0 $&event 0 $&edge_a $&nominal $&edge_b $&nominal $&edge_c 0 ]
  end
end

let stop = last + 2.5e-3
let edge_a = stop
let edge_b = stop*1.00002
alter @vmed[pwl] = [ 0 1 $&edge_a 1 $&edge_b 0 ]
if whole_run gt 0
  let stop = last + 150e-3
end

* Final runs: a segment from 1.5 us before to 1.5 us after the samples either
* side of each edge of the run before, kept for the runs after it, until every
* edge has 0.2 us of segment on each side. Each new segment moves the edges
* after it by up to about 1 us.
let runs = 0
let covered = 0
let used = 0
while (covered eq 0) & (runs lt 4)
  let slot = 0
  while (slot lt count) & (slot lt 64)
    let near = 0
    let other = 0
    while other lt used
      if (lows[slot] - 0.2u ge starts[other]) & (highs[slot] + 0.2u le ends[other])
        let near = 1
      end
      let other = other + 1
    end
    if near eq 0
      let other = 0
      while other lt used
        if (lows[slot] - 1.5u lt ends[other]) & (highs[slot] + 1.5u gt starts[other])
          let near = 1
          if lows[slot] - 1.5u lt starts[other]
            let starts[other] = lows[slot] - 1.5u
          end
          if highs[slot] + 1.5u gt ends[other]
            let ends[other] = highs[slot] + 1.5u
          end
        end
        let other = other + 1
      end
    end
    if (near eq 0) & (used lt 16)
      let starts[used] = lows[slot] - 1.5u
      let ends[used] = highs[slot] + 1.5u
      let used = used + 1
    end
    let slot = slot + 1
  end
  let edge_a = starts[0]
  let edge_b = starts[0]*1.00002
  let edge_c = ends[0]
  let edge_d = ends[0]*1.00002
  alter @vw1[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[1]
  let edge_b = starts[1]*1.00002
  let edge_c = ends[1]
  let edge_d = ends[1]*1.00002
  alter @vw2[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[2]
  let edge_b = starts[2]*1.00002
  let edge_c = ends[2]
  let edge_d = ends[2]*1.00002
  alter @vw3[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[3]
  let edge_b = starts[3]*1.00002
  let edge_c = ends[3]
  let edge_d = ends[3]*1.00002
  alter @vw4[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[4]
  let edge_b = starts[4]*1.00002
  let edge_c = ends[4]
  let edge_d = ends[4]*1.00002
  alter @vw5[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[5]
  let edge_b = starts[5]*1.00002
  let edge_c = ends[5]
  let edge_d = ends[5]*1.00002
  alter @vw6[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[6]
  let edge_b = starts[6]*1.00002
  let edge_c = ends[6]
  let edge_d = ends[6]*1.00002
  alter @vw7[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[7]
  let edge_b = starts[7]*1.00002
  let edge_c = ends[7]
  let edge_d = ends[7]*1.00002
  alter @vw8[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[8]
  let edge_b = starts[8]*1.00002
  let edge_c = ends[8]
  let edge_d = ends[8]*1.00002
  alter @vw9[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[9]
  let edge_b = starts[9]*1.00002
  let edge_c = ends[9]
  let edge_d = ends[9]*1.00002
  alter @vw10[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[10]
  let edge_b = starts[10]*1.00002
  let edge_c = ends[10]
  let edge_d = ends[10]*1.00002
  alter @vw11[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[11]
  let edge_b = starts[11]*1.00002
  let edge_c = ends[11]
  let edge_d = ends[11]*1.00002
  alter @vw12[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[12]
  let edge_b = starts[12]*1.00002
  let edge_c = ends[12]
  let edge_d = ends[12]*1.00002
  alter @vw13[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[13]
  let edge_b = starts[13]*1.00002
  let edge_c = ends[13]
  let edge_d = ends[13]*1.00002
  alter @vw14[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[14]
  let edge_b = starts[14]*1.00002
  let edge_c = ends[14]
  let edge_d = ends[14]*1.00002
  alter @vw15[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  let edge_a = starts[15]
  let edge_b = starts[15]*1.00002
  let edge_c = ends[15]
  let edge_d = ends[15]*1.00002
  alter @vw16[pwl] = [ 0 0 $&edge_a 0 $&edge_b 1 $&edge_c 1 $&edge_d 0 ]
  tran 1u $&stop 0 $&step_max
  let runs = runs + 1

  let count = 0
  let covered = 1
  foreach signal req ack sela selb en
    let above = (v($signal) gt 0.5*v(vdd)) * (v(vdd) gt 0.5*nominal)
    let points = length(above)
    let index = 1
    while index lt points
      if above[index] ne above[index-1]
        let near = 0
        let other = 0
        while other lt used
          if (time[index-1] - 0.2u ge starts[other]) & (time[index] + 0.2u le ends[other])
            let near = 1
          end
          let other = other + 1
        end
        if near eq 0
          let covered = 0
        end
        if count lt 64
          let lows[count] = time[index-1]
          let highs[count] = time[index]
        end
        let count = count + 1
      end
      let index = index + 1
    end
  end
end
echo "note: $&runs final runs, $&count edges of REQ, ACK, SELA, SELB and EN"

* records for the post script, made in the last run's plot for its time scale
let supply = v(vdd)
let enable = v(en)
let range_in = v(range)
let ready = v(rdy)
let request = v(req)
let acknowledge = v(ack)
let sel_a = v(sela)
let sel_b = v(selb)
let seen_a = v(xctrl.seen_a_n)
let seen_b = v(xctrl.seen_b_n)
let soft_gate = v(soft)
let timer = v(xbias.timer)
let level = v(xbias.level)
set wr_singlescale
set wr_vecnames
wrdata window.dat supply enable range_in ready request acknowledge sel_a sel_b seen_a seen_b soft_gate timer level
if case_run eq 4
  let ab = event
end
if (case_run ge 5) & (case_run le 6)
  let off = event
end
let planned = stop
print cased whole nominal ab ba off planned > window_info.txt
.endc
.end
