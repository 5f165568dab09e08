# -----------------------------------------------------------------------------
# stab_top.awk: the stability deck with the top netlist in place of its copy
# -----------------------------------------------------------------------------

# Reads the deck as run and writes top.cir beside it. The probed copy lies
# between two marker parameters, because the deck as run keeps no comments.
BEGIN { out = "top.cir" }
/^\.control/ { exit }
/^\.param stab_probed_begin/ {
    skip = 1
    print "Xdut inp inn outp outn ibias en range vdd 0 bielec" > out
    print ".nodeset v(xdut.fp)={g_inp} v(xdut.fn)={g_inn} v(xdut.xp)={g_inp} v(xdut.xn)={g_inn}" > out
    print ".nodeset v(xdut.pb)=0.48 v(xdut.nb)=0.82 v(xdut.xbias.pb_drain)=1.06" > out
    next
}
/^\.param stab_probed_end/ { skip = 0; next }
!skip { print > out }
END { print ".end" > out }
