omdcvs::topology::cell nokit
set reached 1
