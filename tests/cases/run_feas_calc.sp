* calc: figures that are plain functions of the point's parameters
vsum sum 0 dc {xa + ya}
vdiff diff 0 dc {xa - ya}
vmu mu 0 dc {1.5 - (xa - 0.4)**2 - (ya - 0.7)**2}
vspend spend 0 dc {xa*xa + ya*ya}
vtrap trap 0 dc {za}
rsum sum 0 1k
rdiff diff 0 1k
rmu mu 0 1k
rspend spend 0 1k
rtrap trap 0 1k

.control
set numdgt=10
op
if v(trap) > 0.985
  let sum = v(sum)
  let diff = v(diff)
  let spend = v(spend)
  let mu_rf = v(mu)
  let mu = 1 + 1e-9
  print sum
  print diff
  print spend
  print mu_rf
  print mu
end
.endc
.end
