*------------------------------------------------------------------------------
* bias_guess.spice
* First guesses of the PB loop for the harness benches
*------------------------------------------------------------------------------

* Gmin and source stepping can fail on the PB follower loop alone and leave the
* bias short of ready, so its three nodes start near where the loop settles,
* and at zero when the supply ramps from 0.
.nodeset v(xdut.pb)={0.48*(1-ramp)} v(xdut.nb)={0.82*(1-ramp)}
+ v(xdut.xbias.pb_drain)={1.06*(1-ramp)}
