# ============================================================================
# thin.awk -- write-trip ramp thinned away from its crossing
# ============================================================================
# usage: awk -f thin.awk write_q1.dat write_q1.dat > case/write_q1.dat
# The file is read twice: the first pass finds the word-line voltage where q
# and qb first cross, the second keeps the header, the first and last rows,
# every 100th row, and every row within 5 mV of that word-line voltage.

FNR == NR {
    if (FNR > 2 && !found && ($3 - $4 > 0) != (previous > 0)) {
        wl_cross = $2
        found = 1
    }
    if (FNR > 1) {
        previous = $3 - $4
        last = FNR
    }
    next
}

FNR == 1 {
    if (!found) {
        print FILENAME ": q and qb never cross" > "/dev/stderr"
        exit 1
    }
    print
    next
}

FNR == 2 || FNR == last || (FNR - 1) % 100 == 0 || ($2 - wl_cross <= 0.005 && wl_cross - $2 <= 0.005) {
    print
}
