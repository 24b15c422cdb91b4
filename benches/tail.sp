OPHLO tail current

* Supply and IBIAS from VDD through its source resistance
Vdd vdd 0 {vdd}
Iib vdd ibias 50u
Rib vdd ibias 10meg

* Raise EN through 1 kohm with a 50 ps edge
Ven en_s 0 pwl(0 0 10n 0 10.05n {vdd})
Ren en_s en 1k

* Hold TAIL at the core's common-source level
Vtail tail_s 0 0.32
Rtail tail_s tail 1

X1 ibias en tail nb vdd 0 ophlo_tail

.option method=gear reltol=1e-4
.control
set noaskquit
tran 0.1n 200n
meas tran itail avg i(Vtail) from=150n to=200n
meas tran nb_final find v(nb) at=200n
meas tran t_settle when v(nb)=0.98*nb_final rise=1
if itail < 0
  let itail_ma = -itail * 1000
  echo "itail_ma = $&itail_ma"
else
  echo "itail_ma = none"
end
if t_settle > 10n
  let settle_ns = (t_settle - 10n) * 1e9
  echo "nb_settle_ns = $&settle_ns"
else
  echo "nb_settle_ns = none"
end
.endc
.end
