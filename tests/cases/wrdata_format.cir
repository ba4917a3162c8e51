* Forward sweep in the format of the snm bench, with vector names and one scale per vector
vforce q 0 0
bqb qb 0 v = 0.9*(1 - tanh(6*(v(q) - 0.9)))
.control
set wr_vecnames
dc vforce 0 1.8 0.1
wrdata wrdata_format.dat v(q) v(qb)
.endc
.end
