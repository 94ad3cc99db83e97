* lumped coupled bus at eta = 1 with equal drivers: the victim rises, and both aggressors fall when it crosses 50%
vv in_v 0 pwl(0 0 1p 1)
va in_a 0 pwl(0 1 1.681408n 1 1.682408n 0)
rv in_v v 1k
cv v 0 1p
ra1 in_a a1 1k
ca1 a1 0 1p
ra2 in_a a2 1k
ca2 a2 0 1p
cc1 v a1 1p
cc2 v a2 1p
.control
tran 1p 20n
meas tran first when v(v)=0.5 rise=1
meas tran last when v(v)=0.5 rise=last
meas tran dip min v(v) from=1.69n to=10n
let tau = 1e-9
print first/tau last/tau dip
.endc
.end
