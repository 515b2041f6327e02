set reached 1
foreach cell {inv tap} {
    omdcvs::topology::cell $cell
