* OPHLO bufcap bench: the buffer's input capacitance against VDD

* supply, bias and enable
Vdd vdd 0 {vdd}
Iib vdd ibias 50u
Rib vdd ibias 10meg
Ben en_s 0 V = v(vdd)
Ren en_s en 1k

* tail block for NB, its output at the core's common-source level
Vtail tail 0 0.32
Xtail ibias en tail nb vdd 0 ophlo_tail

* tank nodes at the typical amplitude, 315 mV a side about 0.9 V
.csparam vside=0.315
.param vside=0.315
Vtp tp 0 dc 0.9 sin(0.9 {vside} 1.2g)
Vtn tn 0 dc 0.9 sin(0.9 {-vside} 1.2g)

* buffer and its load
Xbuf tp tn en nb clk vdd 0 ophlo_buf
Vload vload 0 {vdd}
Xload clkbuf clk vload 0 sg13g2_buf_4
Cwire clk 0 20f

.option method=gear reltol=1e-4
.save i(vtp)
.control
set noaskquit
set clo = 0

* C = quadrature current at 1.2 GHz over 12 whole cycles / (amplitude x omega)
foreach supply 1.14 1.32
  alter vdd dc = $supply
  alter vload dc = $supply
  tran 1p 15n 0 2p
  let icos = i(vtp) * cos(2*pi*1.2e9*time)
  let iq = 0
  meas tran iq integ icos from=5n to=15n
  if iq eq 0
    echo "bufcap: no quadrature current at $supply V"
    quit 1
  end
  let cin = -2 * iq / 10e-9 / (vside * 2*pi*1.2e9) * 1e15
  if $supply eq 1.14
    echo "cin_1v14_ff = $&cin"
    set clo = $&cin
  else
    echo "cin_1v32_ff = $&cin"
    let change = abs(cin - $clo)
    echo "cin_change_ff = $&change"
  end
end
.endc
.end
