* OPHLO bank bench: tank resonance over the 16 trim codes
.param tb3=0 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 dc 1
.include benches/fixture.inc
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* 1 A differential ac current into the tank
Iac x1.tn x1.tp dc 0 ac 1

.control
set noaskquit
* step the code through its bits
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  * set the bits' sources, which the next analysis's operating point takes up
  alter et0 gain = $&b0
  alter et1 gain = $&b1
  alter et2 gain = $&b2
  alter et3 gain = $&b3
  set c = "$&code"
  * 5 MHz points: the crossing's linear interpolation is good to about 1 ppm
  ac lin 201 0.8g 1.8g
  * resonance where the tank's susceptance crosses zero; the core moves only its conductance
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
