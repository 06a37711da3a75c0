* One RC step, which prints how many time points its transient took
v_in in 0 pwl(0 0 1n 0 1.1n 1)
r_1 in out 1k
c_1 out 0 1p
.control
tran 10p 5n
let points = length(time)
echo "points $&points"
quit
.endc
.end
