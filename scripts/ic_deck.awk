# -----------------------------------------------------------------------------
# ic_deck.awk: the deck as run, with every node started from a solution
# -----------------------------------------------------------------------------

# Usage: awk -v kind=ic -v gmin=1e-19 -v out=cold.cir -f ic_deck.awk SOLUTION DECK
# SOLUTION is `print all` of an operating point or of a transient's last
# point (lines "name = value"); DECK is the flat deck as run. The netlist of
# DECK is written to out, up to its control block, with .options gmin and
# one .ic (kind=ic) or .nodeset (kind=nodeset) line for every node voltage.
# Branch currents and the model's internal nodes (names with '#') are left
# out, since neither statement can name them, and so is any vector of the
# control block, so print the solution before any let.
FNR == NR {
    if ($2 == "=" && $1 !~ /#/ && $1 != "time")
        v[$1] = $3
    next
}
/^\.control/ { done = 1 }
done { next }
/^\.end *$/ { next }

# a parameter given twice keeps its first value, as in the deck as run
/^\.param [A-Za-z_0-9]+ *=/ {
    name = $2
    sub(/=.*/, "", name)
    if (name in seen)
        next
    seen[name] = 1
}
{ print > out }
END {
    if (!done) { print "ic_deck.awk: no control block in the deck" > "/dev/stderr"; exit 1 }
    print ".options gmin=" gmin > out
    for (n in v)
        print "." kind " v(" n ")=" v[n] > out
    print ".end" > out
}
