strobe_phase: strongarm with enable moved across one RF period
* --------------------------------------------------------------
* strobe_phase.sp
* Retimed enable against the strobe at eight phases
* --------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/netlist/strongarm.spice

.param vdd    = 1.2
.param per    = {1/1.4e9}

* --------------------------------------------------------------
* Supplies and inputs
* --------------------------------------------------------------
* The inputs swap sign while enable is low, so every window needs a new
* decision; 1 kOhm and 40 fF stand in for the hold nodes.
Vsupply  vdd_src 0    {vdd}
Rsupply  vdd_src vdd  0.5
Vground  vss     0    0
Vinp     inp_src 0    PWL(
+ 0.0p 0.0125 6757.1p 0.0125 6807.1p -0.0125 12560.7p -0.0125 12610.7p 0.0125 18364.3p 0.0125
+ 18414.3p -0.0125 24167.9p -0.0125 24217.9p 0.0125 29971.4p 0.0125 30021.4p -0.0125
+ 35775.0p -0.0125 35825.0p 0.0125 41578.6p 0.0125 41628.6p -0.0125)
Vinn     inn_src 0    PWL(
+ 0.0p -0.0125 6757.1p -0.0125 6807.1p 0.0125 12560.7p 0.0125 12610.7p -0.0125 18364.3p -0.0125
+ 18414.3p 0.0125 24167.9p 0.0125 24217.9p -0.0125 29971.4p -0.0125 30021.4p 0.0125
+ 35775.0p 0.0125 35825.0p -0.0125 41578.6p -0.0125 41628.6p 0.0125)
Rinp     inp_src inp  1k
Rinn     inn_src inn  1k
Cinp     inp     0    40f
Cinn     inn     0    40f

* --------------------------------------------------------------
* Strobe and enable
* --------------------------------------------------------------
* Enable rises and falls one eighth of a period later in each window.
Vstrobe  strobe_src 0 PULSE(0 {vdd} {250p+128p-50p} 50p 50p 50p {per})
Rstrobe  strobe_src strobe 50
Venable  enable_src 0 PWL(
+ 0.0p {0*vdd} 2382.1p {0*vdd} 2432.1p {1*vdd} 5389.3p {1*vdd} 5439.3p {0*vdd} 8185.7p {0*vdd}
+ 8235.7p {1*vdd} 11237.5p {1*vdd} 11287.5p {0*vdd} 13989.3p {0*vdd} 14039.3p {1*vdd}
+ 17085.7p {1*vdd} 17135.7p {0*vdd} 19792.9p {0*vdd} 19842.9p {1*vdd} 22933.9p {1*vdd}
+ 22983.9p {0*vdd} 25596.4p {0*vdd} 25646.4p {1*vdd} 28782.1p {1*vdd} 28832.1p {0*vdd}
+ 31400.0p {0*vdd} 31450.0p {1*vdd} 34630.4p {1*vdd} 34680.4p {0*vdd} 37203.6p {0*vdd}
+ 37253.6p {1*vdd} 40478.6p {1*vdd} 40528.6p {0*vdd} 43007.1p {0*vdd} 43057.1p {1*vdd}
+ 46326.8p {1*vdd} 46376.8p {0*vdd})
Renable  enable_src enable 50

Xdut     inp inn strobe enable out vdd vss strongarm
Cout     out 0 5f

.csparam supply={vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(strobe) v(xdut.clk_n)
let half = supply/2
set half = "$&half"
tran 5p 49.286n

* Decisions, one per window
let t_check0 = 6842.9e-12
let want0 = 1
let t_check1 = 12691.1e-12
let want1 = 0
let t_check2 = 18539.3e-12
let want2 = 1
let t_check3 = 24387.5e-12
let want3 = 0
let t_check4 = 30235.7e-12
let want4 = 1
let t_check5 = 36083.9e-12
let want5 = 0
let t_check6 = 41932.1e-12
let want6 = 1
let t_check7 = 47780.4e-12
let want7 = 0
let wrong = 0
let k = 0
while k < 8
  let t_now = t_check$&k
  meas tran out_now FIND v(out) AT=$&t_now
  if (out_now gt $half) ne want$&k
    let wrong = wrong + 1
  end
  let k = k + 1
end

* Comparator clock pulses against a whole one
let low = v(xdut.clk_n) lt $half
let n = length(low)
let last = n - 1
let before = n - 2
let rising = low[1,$&last] - low[0,$&before]
let pulses = mean(rising gt 0.5)*length(rising)
meas tran whole TRIG v(xdut.clk_n) VAL=$half FALL=2 TARG v(xdut.clk_n) VAL=$half RISE=2
let cut = 0
let shortest = whole
let k = 1
while k le pulses
  meas tran width TRIG v(xdut.clk_n) VAL=$half FALL=$&k TARG v(xdut.clk_n) VAL=$half RISE=$&k
  if width lt 0.9*whole
    let cut = cut + 1
  end
  if width lt shortest
    let shortest = width
  end
  let k = k + 1
end
let wrong_decisions = wrong
let cut_strobes = cut
let clock_pulses = pulses
let shortest_ps = shortest*1e12
let whole_ps = whole*1e12
print wrong_decisions
print cut_strobes
print clock_pulses
print shortest_ps
print whole_ps
.endc
.end
