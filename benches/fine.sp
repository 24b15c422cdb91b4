* OPHLO fine bench: the fine bank's steps and range against the coarse steps
.param tb3=0 tb2=0 tb1=0 tb0=0 rref=1k
Venc enc 0 dc 1
.include benches/fixture.inc
.param tf4=0 tf3=0 tf2=0 tf1=0 tf0=0
X1 vdd 0 en vref ibias trim0 trim1 trim2 trim3 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 clk ophlo

* 1 A differential ac current into the tank
Iac x1.tn x1.tp dc 0 ac 1

.control
set noaskquit
* runs: every unit on; each coarse bit alone off at fine code 0; fine code 31 at coarse code 0;
* coarse code 15; each fine bit alone off there (the post script adds the bits' capacitances)
let coarse = vector(12)
let fine = vector(12)
let coarse = coarse * 0
let fine = fine * 0
let coarse[1] = 1
let coarse[2] = 2
let coarse[3] = 4
let coarse[4] = 8
let fine[5] = 31
let coarse[6] = 15
let coarse[7] = 15
let coarse[8] = 15
let coarse[9] = 15
let coarse[10] = 15
let coarse[11] = 15
let fine[7] = 1
let fine[8] = 2
let fine[9] = 4
let fine[10] = 8
let fine[11] = 16
let run = 0
while run < 12
  let c = coarse[run]
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  let k = fine[run]
  let f0 = k - 2*floor(k/2)
  let f1 = floor(k/2) - 2*floor(k/4)
  let f2 = floor(k/4) - 2*floor(k/8)
  let f3 = floor(k/8) - 2*floor(k/16)
  let f4 = floor(k/16)
  * set the bits' sources, which the next analysis's operating point takes up
  alter et0 gain = $&b0
  alter et1 gain = $&b1
  alter et2 gain = $&b2
  alter et3 gain = $&b3
  alter ef0 gain = $&f0
  alter ef1 gain = $&f1
  alter ef2 gain = $&f2
  alter ef3 gain = $&f3
  alter ef4 gain = $&f4
  set r = "$&run"
  * 5 MHz points: the crossing's linear interpolation is good to about 1 ppm
  ac lin 201 0.8g 1.8g
  let yim = imag(1/v(x1.tp,x1.tn))
  let fres = 0
  meas ac fres when yim=0 cross=1
  * echo keeps six digits, so print kHz above 1 GHz
  if fres > 0
    let khz = (fres - 1e9) / 1e3
    echo "f_run$r = $&khz"
  else
    echo "f_run$r = none"
  end
  destroy
  let run = run + 1
end
.endc
.end
