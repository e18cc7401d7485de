* panflf negr latch: a differential kick on every integrator node, then the residual
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 {vdd}
vinp sp cm dc 0
vinn sn cm dc 0

* kicks
* Each is a 20 ns current pulse from a source of 100 MOhm, sized for about
* 16 mV on its node's differential capacitance alone. The resistors load each
* node with 10 nS, under 2% of its net conductance at ss_cold.
ikick1 xdut.n1n xdut.n1p pwl(0 0 1u 0 1.001u 3.2u 1.02u 3.2u 1.021u 0)
ikick2 xdut.n2n xdut.n2p pwl(0 0 1u 0 1.001u 2.2u 1.02u 2.2u 1.021u 0)
ikick3 xdut.n3n xdut.n3p pwl(0 0 1u 0 1.001u 5.6u 1.02u 5.6u 1.021u 0)
ikick4 xdut.n4n xdut.n4p pwl(0 0 1u 0 1.001u 6u 1.02u 6u 1.021u 0)
ikick5 xdut.n5n xdut.n5p pwl(0 0 1u 0 1.001u 13.2u 1.02u 13.2u 1.021u 0)
rkick1 xdut.n1n xdut.n1p 100meg
rkick2 xdut.n2n xdut.n2p 100meg
rkick3 xdut.n3n xdut.n3p 100meg
rkick4 xdut.n4n xdut.n4p 100meg
rkick5 xdut.n5n xdut.n5p 100meg

.control
* code 0, where the negr ratio is highest at every corner
foreach pin 0 1 2 3
  alter vtrim$pin dc = 0
end

save xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n xdut.n5p xdut.n5n
tran 1n 5u 0 2n
set latch = 0
set kick = 1e6
foreach node 1 2 3 4 5
  let vd = v(xdut.n{$node}p) - v(xdut.n{$node}n)
  meas tran level_before find vd at=0.95u
  let shift = abs(vd - level_before)
  meas tran shift_peak max shift from=1u to=1.2u
  meas tran shift_late max shift from=4u to=5u
  let peak_mv = shift_peak*1e3
  let left_mv = shift_late*1e3
  echo "kick_{$node}_mv = $&peak_mv"
  echo "residual_{$node}_mv = $&left_mv"
  if left_mv > $latch
    set latch = "$&left_mv"
  end
  if peak_mv < $kick
    set kick = "$&peak_mv"
  end
end
echo "kick_min_mv = $kick"
echo "latch_mv = $latch"
.endc
