line_core: admittance of each bank node at 140 GHz, codes all off and all on
.param vdd=1.2

xcore n1 n2 n3 n4 b0 b1 b2 b3 vgh 0 line_core

* gate rail at its regulated level, code pins at the logic supply
vgate vgh 0 dc 1.0
vsupply vdd 0 dc {vdd}
vcode0 b0 0 dc 0
vcode1 b1 0 dc 0
vcode2 b2 0 dc 0
vcode3 b3 0 dc 0

* one bank node driven at a time, the others held at ac ground
vnode1 n1 0 dc 0 ac 0
vnode2 n2 0 dc 0 ac 0
vnode3 n3 0 dc 0 ac 0
vnode4 n4 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let vlogic = @vsupply[dc]
let code = 0
while code < 2
  let level = code * vlogic
  alter vcode0 dc = $&level
  alter vcode1 dc = $&level
  alter vcode2 dc = $&level
  alter vcode3 dc = $&level
  foreach bank 1 2 3 4
    alter vnode1 ac = 0
    alter vnode2 ac = 0
    alter vnode3 ac = 0
    alter vnode4 ac = 0
    alter vnode$bank ac = 1
    ac lin 1 140e9 140e9
    let state = vector(length(frequency)) * 0 + 15 * code
    let node = vector(length(frequency)) * 0 + $bank
    let current = i(vnode$bank)
    wrdata core.dat state node current
  end
  let code = code + 1
end
.endc
.end
