* sample_switch: on-resistance over the copy range and hold pedestal on 2 pF ({{ kit.name }})

* on-resistance: g1 held 1 mV above x with the switch closed
Xron g1 x cpon cpboff vss sample_switch
vss vss 0 0
vx x 0 dc {{ copy_low }}
vdiff g1 x dc 1m
vcpon cpon 0 {vdd}
vcpboff cpboff 0 0

* pedestal: cp falls and cpb rises together, x held at each end of the copy range
Xlow g1low xlow cp cpb vss sample_switch
Xhigh g1high xhigh cp cpb vss sample_switch
vxlow xlow 0 dc {{ copy_low }}
vxhigh xhigh 0 dc {{ copy_high }}
cslow g1low 0 {{ hold_cap }}
cshigh g1high 0 {{ hold_cap }}
vcp cp 0 pwl(0 {vdd} {{ edge_start }} {vdd} {{ edge_end }} 0)
vcpb cpb 0 pwl(0 0 {{ edge_start }} 0 {{ edge_end }} {vdd})

.control
set noaskquit
let worst = 0
foreach vx {{ copy_points | join(" ") }}
  alter vx dc = $vx
  op
  let ron = 1m / abs(i(vdiff)) / 1k
  if ron > worst
    let worst = ron
  end
end
echo "ron_kohm = $&worst"

tran 0.1n {{ stop }}
meas tran low_before find v(g1low) at={{ before }}
meas tran low_after find v(g1low) at={{ stop }}
meas tran high_before find v(g1high) at={{ before }}
meas tran high_after find v(g1high) at={{ stop }}
let low = abs(low_after - low_before) * 1e6
let high = abs(high_after - high_before) * 1e6
let pedestal = high
if low > high
  let pedestal = low
end
echo "pedestal_uv = $&pedestal"
quit
.endc
.end
