* OPHLO bank bench: tank resonance of the whole ophlo over the 16 trim codes
* The OPHLO specification, section 2, block 3; locked row bank_step (largest step <= 2 %).
* Whole `ophlo` at its DC point in the shared fixture (benches/fixture.inc): coil, core, bank,
* buffer and regulator, EN high. Resonance of each code: the frequency where imag(1/v(tp,tn))
* crosses zero for a 1 A differential ac current into TP/TN. The core's negative conductance only
* moves real(Y), so this is the tank's resonance (phase and peak magnitude are not used: the
* phase wraps). Prints f_code0 .. f_code15 (MHz); benches/bank_post.py (ophlo.bank) turns them
* into max_step_pct, min_step_pct and range_pct. The trim bench runs this deck too, for its
* prediction. A failed measure keeps its old value, so fres is zeroed first and a code whose
* measure fails prints 'none', which the parser refuses.
.param tb3=0 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 dc 1
.include benches/fixture.inc
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 clk ophlo
Iac x1.tn x1.tp dc 0 ac 1

.control
set noaskquit
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam tb0 = $&b0
  alterparam tb1 = $&b1
  alterparam tb2 = $&b2
  alterparam tb3 = $&b3
  reset
  set c = "$&code"
  ac lin 2001 0.8g 1.8g
  let yim = imag(1/v(x1.tp,x1.tn))
  let fres = 0
  meas ac fres when yim=0 cross=1
  if fres > 0
    let fmhz = fres/1e6
    echo "f_code$c = $&fmhz"
  else
    echo "f_code$c = none"
  end
  destroy
  let code = code + 1
end
.endc
.end
