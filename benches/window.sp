bielec window: release window length and restart
*------------------------------------------------------------------------------
* window.sp
* Release timer and request latch from power-up
*------------------------------------------------------------------------------
.param change=0

* supply ramp and reference current as in the amplifier's benches
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
Iref 0 ibias 1u
Rref ibias 0 100meg
Cref ibias 0 1p

* EN follows VDD; RANGE goes from A to B at the time change, none at 0
Ven en_n 0 0
Xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Vrg rg_n 0 pwl(0 {vdd} {change>0 ? change : 1} {vdd} {change>0 ? change+10n : 1+10n} 0)
Xrg rg_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

* the timer's side of the amplifier; SOFT carries the gates of the four
* release channel units
Xctrl en range rdy ack ben sela selb req vdd 0 bielec_ctrl
Xbias ibias ben req pb nb vref rdy ack soft vdd 0 bielec_bias
Csoft soft 0 0.25p

* the change time, for the control block
Vchange tchange 0 {change}

.control
set num_threads=1
tran 1u 150m 0 10u

* from the last change: RDY rising, or the RANGE edge
let vs = vecmax(v(vdd))
let rdy_high = 0.9*vs
let half = 0.5*vs
meas tran t_rdy when v(rdy)=$&rdy_high rise=1
meas tran t_end when v(soft)=0.1 fall=last
let t_last = t_rdy
let t_change = v(tchange)[0]
if t_change > t_rdy
  let t_last = t_change
end

* The timer at the acknowledge that ends the last reset, against the on level
* 200 us later, once the level node has recovered from the reset switch's charge.
meas tran t_ack when v(req)=$&half fall=last
let t_after = t_ack + 200u
meas tran timer_ack find v(xbias.timer) at=$&t_ack
meas tran level_after find v(xbias.level) at=$&t_after
let closed = v(soft)[length(v(soft))-1] lt 0.1

* no window end after the last change, no figures
if (t_ack > t_last) & (t_end > t_ack) & (closed > 0.5)
  let window = 1000*(t_end - t_last)
  let restart_mv = 1000*abs(timer_ack - level_after)
  echo "window_ms = $&window"
  echo "restart_mv = $&restart_mv"
else
  echo "note: no release window closed after the last change; no figures"
end
.endc
.end
