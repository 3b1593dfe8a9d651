.subckt srlatch s r q qb vdd vss
bq driveq vss V = v(vdd) * (1 - 0.25 * (1 + tanh(20 * (v(s) - 0.5 * v(vdd)))) * (1 + tanh(20 * (v(qb) - 0.5 * v(vdd)))))
bqb driveqb vss V = v(vdd) * (1 - 0.25 * (1 + tanh(20 * (v(r) - 0.5 * v(vdd)))) * (1 + tanh(20 * (v(q) - 0.5 * v(vdd)))))
rq driveq q 2k
rqb driveqb qb 2k
cq q vss 5f
cqb qb vss 5f
.ends srlatch
