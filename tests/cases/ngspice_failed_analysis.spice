* rc low-pass whose operating point fails at the second setting
* With k = 1 the node n has no operating point (v^2 + v + 1 = 0 has no real
* root), so the second ac aborts. The echo after it, written as the ac deck
* was before it checked its analyses, prints the first setting's cutoff again.
.param k=-1
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
r2 n 0 1
b1 n 0 i = {k} + v(n)*v(n)
.control
optran 1 1 1 0 0 0
foreach setting 0 1
  if $setting = 1
    alterparam k = 1
    reset
  end
  ac dec 20 10k 100meg
  meas ac f3db when vdb(out)=-3 fall=1
  let f0_khz = f3db / 1e3
  echo "f0_setting{$setting}_khz = $&f0_khz"
end
.endc
.end
