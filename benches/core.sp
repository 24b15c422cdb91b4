OPHLO core negative conductance

* Bias the tank nodes from VCT through the coil halves
.param vct=0.8 itail=2.2m
Vct vct 0 {vct}
Lp vct tp 1u
Ln vct tn 1u

* Sink the tail current through the mirror's output resistance
Itail tail 0 {itail}
Rtail tail 0 10k

* Drive the tank nodes differentially
Iac tn tp dc 0 ac 1

X1 tp tn tail 0 ophlo_core

.control
set noaskquit
ac lin 1 1.2g 1.2g
* Compare with the critical 2/Rp per device, Rp = 280 ohm
let gdiff = real(1/v(tp,tn))
let ratio = -gdiff * 280
if ratio > 0
  echo "gneg_ratio = $&ratio"
else
  echo "gneg_ratio = none"
end
op
let vtail = v(tail)
echo "vtail_v = $&vtail"
.endc
.end
