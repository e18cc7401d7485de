* Known loop for the two-injection stanza of benches/cmfb.sp: a 0.5 MHz pole,
* 20 mS into a driver impedance of 5 kOhm with 0.1 pF, loaded by 0.5 pF at the
* break. Loop gain 100/(1 + s/p) times 5k || 0.6 pF: 53.74 deg at 39.9 MHz.
e1 m1 0 lcyx 0 1
rp m1 m 1k
cp m 0 318.31p
gd lcxx 0 m 0 0.02
rs lcxx 0 5k
cs lcxx 0 0.1p
vbreakx lcyx lcxx dc 0 ac 0
iinjx 0 lcxx dc 0 ac 0
cl lcyx 0 0.5p
.control
foreach node x
  alter vbreak$node acmag=1
  ac dec 40 1e3 1e9
  let tv = -v(lcx$node)/v(lcy$node)
  set voltage_run = $curplot
  alter vbreak$node acmag=0
  alter iinj$node acmag=1
  ac dec 40 1e3 1e9
  let ti = (1 + i(vbreak$node))/(-i(vbreak$node))
  let tv = {$voltage_run}.tv
  wrdata loop_{$node}.txt tv ti
  alter iinj$node acmag=0
end
.endc
.end
