* honbit hold snm: both half-cell transfer curves of one cell
.param vsup={vdd}
.csparam vsup={vsup}

xcell bl blb wl wwl rwl rgnd q qb vdd 0 honbit_cell12t

vdd vdd 0 {vsup}
vbl bl 0 {vsup}
vblb blb 0 {vsup}
vwl wl 0 0
vwwl wwl 0 0
vrwl rwl 0 0
vrgnd rgnd 0 {vsup}

* forcing resistors: one node is driven, the other left to its inverter
vq fq 0 0
rq fq q 1
vqb fqb 0 0
rqb fqb qb 1t

.control
set num_threads=1
dc vq 0 $&vsup 5m
wrdata vtc_qb_of_q.txt v(q) v(qb)
alter rq 1t
alter rqb 1
dc vqb 0 $&vsup 5m
wrdata vtc_q_of_qb.txt v(qb) v(q)
.endc
.end
