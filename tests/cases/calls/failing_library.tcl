omdcvs::topology::cell inv
omdcvs::library -nokit 1
