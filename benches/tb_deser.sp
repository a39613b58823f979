* deserialiser: PRBS7 nibbles to words from a supply ramp, latency, nibble-register slack, power, dynamic hold
.include header.spice
.include cells.spice
.option num_threads=1

* timing
* tskew is the bench clock buffers' delay less the lag of the data source, so that d
* crosses its midpoint dmin or dmax after the phase at the deserialiser's pin.
.param per=2500p ui=625p t0=0.5n tdat={t0+3*per} tr=50p
.param dmin=250p dmax={vdd < 1.75 ? 500p : 400p}
.param tskew={vdd < 1.75 ? 56p : vdd > 1.85 ? 20p : 36p}
.param tstop={tdat+(80/4+4)*per} tc0=2n

* supplies ramp from zero with the clocks already running
vdd_dut vdd_dut 0 pwl(0 0 1n {vdd})
vdd_bench vdd_bench 0 pwl(0 0 1n {vdd})

* phase buffers, as the divider's output stage but single-finger
* The kit's nfet_01v8 bin for w=6 nf=2 has a negative u0 at ff and -40 C and aborts.
.subckt bench_buf in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends bench_buf

* ideal 400 MHz phases through the buffers
vck0 ck0_ideal 0 pulse(0 {vdd} {t0-5p} 10p 10p {per/2-10p} {per})
vck90 ck90_ideal 0 pulse(0 {vdd} {t0+ui-5p} 10p 10p {per/2-10p} {per})
vck180 ck180_ideal 0 pulse(0 {vdd} {t0+2*ui-5p} 10p 10p {per/2-10p} {per})
vck270 ck270_ideal 0 pulse(0 {vdd} {t0+3*ui-5p} 10p 10p {per/2-10p} {per})
xbuf0 ck0_ideal ck0 vdd_bench 0 bench_buf
xbuf90 ck90_ideal ck90 vdd_bench 0 bench_buf
xbuf180 ck180_ideal ck180 vdd_bench 0 bench_buf
xbuf270 ck270_ideal ck270 vdd_bench 0 bench_buf
cline0 ck0 0 60f $ phase line and its sampler
cline90 ck90 0 60f $ phase line and its sampler
cline180 ck180 0 60f $ phase line and its sampler
cline270 ck270 0 60f $ phase line and its sampler

* PRBS7 data, bit j on d(j mod 4), dmin in even ck0 cycles and dmax in odd ones
vd0 d0_src 0 pwl(0 0
+ {tdat+12*ui+tskew+dmax} 0 {tdat+12*ui+tskew+dmax+tr} {vdd} {tdat+16*ui+tskew+dmin} {vdd} {tdat+16*ui+tskew+dmin+tr} 0 {tdat+20*ui+tskew+dmax} 0 {tdat+20*ui+tskew+dmax+tr} {vdd}
+ {tdat+28*ui+tskew+dmax} {vdd} {tdat+28*ui+tskew+dmax+tr} 0 {tdat+36*ui+tskew+dmax} 0 {tdat+36*ui+tskew+dmax+tr} {vdd} {tdat+48*ui+tskew+dmin} {vdd} {tdat+48*ui+tskew+dmin+tr} 0
+ {tdat+52*ui+tskew+dmax} 0 {tdat+52*ui+tskew+dmax+tr} {vdd} {tdat+56*ui+tskew+dmin} {vdd} {tdat+56*ui+tskew+dmin+tr} 0 {tdat+60*ui+tskew+dmax} 0 {tdat+60*ui+tskew+dmax+tr} {vdd}
+ {tdat+64*ui+tskew+dmin} {vdd} {tdat+64*ui+tskew+dmin+tr} 0 {tdat+72*ui+tskew+dmin} 0 {tdat+72*ui+tskew+dmin+tr} {vdd})
vd1 d1_src 0 pwl(0 0
+ {tdat+13*ui+tskew+dmax} 0 {tdat+13*ui+tskew+dmax+tr} {vdd} {tdat+17*ui+tskew+dmin} {vdd} {tdat+17*ui+tskew+dmin+tr} 0 {tdat+25*ui+tskew+dmin} 0 {tdat+25*ui+tskew+dmin+tr} {vdd}
+ {tdat+29*ui+tskew+dmax} {vdd} {tdat+29*ui+tskew+dmax+tr} 0 {tdat+37*ui+tskew+dmax} 0 {tdat+37*ui+tskew+dmax+tr} {vdd} {tdat+45*ui+tskew+dmax} {vdd} {tdat+45*ui+tskew+dmax+tr} 0
+ {tdat+49*ui+tskew+dmin} 0 {tdat+49*ui+tskew+dmin+tr} {vdd} {tdat+57*ui+tskew+dmin} {vdd} {tdat+57*ui+tskew+dmin+tr} 0 {tdat+61*ui+tskew+dmax} 0 {tdat+61*ui+tskew+dmax+tr} {vdd}
+ {tdat+65*ui+tskew+dmin} {vdd} {tdat+65*ui+tskew+dmin+tr} 0 {tdat+69*ui+tskew+dmax} 0 {tdat+69*ui+tskew+dmax+tr} {vdd} {tdat+77*ui+tskew+dmax} {vdd} {tdat+77*ui+tskew+dmax+tr} 0)
vd2 d2_src 0 pwl(0 0
+ {tdat+6*ui+tskew+dmax} 0 {tdat+6*ui+tskew+dmax+tr} {vdd} {tdat+10*ui+tskew+dmin} {vdd} {tdat+10*ui+tskew+dmin+tr} 0 {tdat+18*ui+tskew+dmin} 0 {tdat+18*ui+tskew+dmin+tr} {vdd}
+ {tdat+22*ui+tskew+dmax} {vdd} {tdat+22*ui+tskew+dmax+tr} 0 {tdat+26*ui+tskew+dmin} 0 {tdat+26*ui+tskew+dmin+tr} {vdd} {tdat+38*ui+tskew+dmax} {vdd} {tdat+38*ui+tskew+dmax+tr} 0
+ {tdat+42*ui+tskew+dmin} 0 {tdat+42*ui+tskew+dmin+tr} {vdd} {tdat+54*ui+tskew+dmax} {vdd} {tdat+54*ui+tskew+dmax+tr} 0 {tdat+62*ui+tskew+dmax} 0 {tdat+62*ui+tskew+dmax+tr} {vdd}
+ {tdat+70*ui+tskew+dmax} {vdd} {tdat+70*ui+tskew+dmax+tr} 0 {tdat+78*ui+tskew+dmax} 0 {tdat+78*ui+tskew+dmax+tr} {vdd})
vd3 d3_src 0 pwl(0 0
+ {tdat+27*ui+tskew+dmin} 0 {tdat+27*ui+tskew+dmin+tr} {vdd} {tdat+31*ui+tskew+dmax} {vdd} {tdat+31*ui+tskew+dmax+tr} 0 {tdat+51*ui+tskew+dmin} 0 {tdat+51*ui+tskew+dmin+tr} {vdd}
+ {tdat+59*ui+tskew+dmin} {vdd} {tdat+59*ui+tskew+dmin+tr} 0 {tdat+75*ui+tskew+dmin} 0 {tdat+75*ui+tskew+dmin+tr} {vdd} {tdat+79*ui+tskew+dmax} {vdd} {tdat+79*ui+tskew+dmax+tr} 0)
rsrc0 d0_src d0 1k $ about the latch's output resistance
rsrc1 d1_src d1 1k
rsrc2 d2_src d2 1k
rsrc3 d3_src d3 1k
cwire0 d0 0 20f $ route from the latch
cwire1 d1 0 20f
cwire2 d2 0 20f
cwire3 d3 0 20f

xdut d0 d1 d2 d3 ck0 ck90 ck180 ck270 word0 word1 word2 word3 word4 word5 word6 word7
+ clk_word clk100 vdd_dut 0 deser

* logic inputs and their wires
cin0 word0 0 5f
cin1 word1 0 5f
cin2 word2 0 5f
cin3 word3 0 5f
cin4 word4 0 5f
cin5 word5 0 5f
cin6 word6 0 5f
cin7 word7 0 5f
cin8 clk_word 0 5f
cin9 clk100 0 5f
cwo0 word0 0 20f
cwo1 word1 0 20f
cwo2 word2 0 20f
cwo3 word3 0 20f
cwo4 word4 0 20f
cwo5 word5 0 20f
cwo6 word6 0 20f
cwo7 word7 0 20f
cwo8 clk_word 0 20f
cwo9 clk100 0 20f

* setup and hold of one nibble flop, on its own copy of the clock buffer
* Each ck0 cycle moves the data edge 6 ps later for the setup flop and 6 ps earlier for
* the hold flop, and flips the data's polarity. tlag is about the flop clock's delay
* after its ideal source, so that both sweeps pass through the flop's aperture.
* The flop's clock pair comes from ck0 and ck180 copies as in the block, and the ck180
* copy starts half a period early so that the first edge already has its ckb.
.param tlag={vdd < 1.75 ? 170p : vdd > 1.85 ? 100p : 125p}
vckc0 ckc0_ideal 0 pulse(0 {vdd} {tc0-5p} 10p 10p {per/2-10p} {per})
vckc180 ckc180_ideal 0 pulse(0 {vdd} {tc0-per/2-5p} 10p 10p {per/2-10p} {per})
xbufc0 ckc0_ideal ckc0 vdd_bench 0 bench_buf
xbufc180 ckc180_ideal ckc180 vdd_bench 0 bench_buf
clinec0 ckc0 0 60f $ phase line and its sampler
clinec180 ckc180 0 60f $ phase line and its sampler
xckc0a ckc0 ckc0c vdd_bench 0 deser_inv wn=0.84 wp=1.68
xckc0b ckc0c ckc vdd_bench 0 deser_inv wn=1.26 wp=2.52
xckc180a ckc180 ckc180c vdd_bench 0 deser_inv wn=0.84 wp=1.68
xckc180b ckc180c ckc_b vdd_bench 0 deser_inv wn=1.26 wp=2.52
cckc ckc 0 10f $ the other three nibble flops and wire
cckcb ckc_b 0 10f $ the other three nibble flops and wire
vds ds_src 0 pwl(0 0
+ {tc0+1*per+tlag-220p} 0 {tc0+1*per+tlag-220p+tr} {vdd} {tc0+2*per+tlag-214p} {vdd} {tc0+2*per+tlag-214p+tr} 0 {tc0+3*per+tlag-208p} 0 {tc0+3*per+tlag-208p+tr} {vdd}
+ {tc0+4*per+tlag-202p} {vdd} {tc0+4*per+tlag-202p+tr} 0 {tc0+5*per+tlag-196p} 0 {tc0+5*per+tlag-196p+tr} {vdd} {tc0+6*per+tlag-190p} {vdd} {tc0+6*per+tlag-190p+tr} 0
+ {tc0+7*per+tlag-184p} 0 {tc0+7*per+tlag-184p+tr} {vdd} {tc0+8*per+tlag-178p} {vdd} {tc0+8*per+tlag-178p+tr} 0 {tc0+9*per+tlag-172p} 0 {tc0+9*per+tlag-172p+tr} {vdd}
+ {tc0+10*per+tlag-166p} {vdd} {tc0+10*per+tlag-166p+tr} 0 {tc0+11*per+tlag-160p} 0 {tc0+11*per+tlag-160p+tr} {vdd} {tc0+12*per+tlag-154p} {vdd} {tc0+12*per+tlag-154p+tr} 0
+ {tc0+13*per+tlag-148p} 0 {tc0+13*per+tlag-148p+tr} {vdd} {tc0+14*per+tlag-142p} {vdd} {tc0+14*per+tlag-142p+tr} 0 {tc0+15*per+tlag-136p} 0 {tc0+15*per+tlag-136p+tr} {vdd}
+ {tc0+16*per+tlag-130p} {vdd} {tc0+16*per+tlag-130p+tr} 0 {tc0+17*per+tlag-124p} 0 {tc0+17*per+tlag-124p+tr} {vdd} {tc0+18*per+tlag-118p} {vdd} {tc0+18*per+tlag-118p+tr} 0
+ {tc0+19*per+tlag-112p} 0 {tc0+19*per+tlag-112p+tr} {vdd} {tc0+20*per+tlag-106p} {vdd} {tc0+20*per+tlag-106p+tr} 0 {tc0+21*per+tlag-100p} 0 {tc0+21*per+tlag-100p+tr} {vdd}
+ {tc0+22*per+tlag-94p} {vdd} {tc0+22*per+tlag-94p+tr} 0 {tc0+23*per+tlag-88p} 0 {tc0+23*per+tlag-88p+tr} {vdd} {tc0+24*per+tlag-82p} {vdd} {tc0+24*per+tlag-82p+tr} 0)
vdh dh_src 0 pwl(0 {vdd} {tc0+per/2} {vdd} {tc0+per/2+tr} 0
+ {tc0+1*per+tlag+40p} 0 {tc0+1*per+tlag+40p+tr} {vdd} {tc0+2*per+tlag+34p} {vdd} {tc0+2*per+tlag+34p+tr} 0 {tc0+3*per+tlag+28p} 0 {tc0+3*per+tlag+28p+tr} {vdd}
+ {tc0+4*per+tlag+22p} {vdd} {tc0+4*per+tlag+22p+tr} 0 {tc0+5*per+tlag+16p} 0 {tc0+5*per+tlag+16p+tr} {vdd} {tc0+6*per+tlag+10p} {vdd} {tc0+6*per+tlag+10p+tr} 0
+ {tc0+7*per+tlag+4p} 0 {tc0+7*per+tlag+4p+tr} {vdd} {tc0+8*per+tlag-2p} {vdd} {tc0+8*per+tlag-2p+tr} 0 {tc0+9*per+tlag-8p} 0 {tc0+9*per+tlag-8p+tr} {vdd}
+ {tc0+10*per+tlag-14p} {vdd} {tc0+10*per+tlag-14p+tr} 0 {tc0+11*per+tlag-20p} 0 {tc0+11*per+tlag-20p+tr} {vdd} {tc0+12*per+tlag-26p} {vdd} {tc0+12*per+tlag-26p+tr} 0
+ {tc0+13*per+tlag-32p} 0 {tc0+13*per+tlag-32p+tr} {vdd} {tc0+14*per+tlag-38p} {vdd} {tc0+14*per+tlag-38p+tr} 0 {tc0+15*per+tlag-44p} 0 {tc0+15*per+tlag-44p+tr} {vdd}
+ {tc0+16*per+tlag-50p} {vdd} {tc0+16*per+tlag-50p+tr} 0 {tc0+17*per+tlag-56p} 0 {tc0+17*per+tlag-56p+tr} {vdd} {tc0+18*per+tlag-62p} {vdd} {tc0+18*per+tlag-62p+tr} 0
+ {tc0+19*per+tlag-68p} 0 {tc0+19*per+tlag-68p+tr} {vdd} {tc0+20*per+tlag-74p} {vdd} {tc0+20*per+tlag-74p+tr} 0 {tc0+21*per+tlag-80p} 0 {tc0+21*per+tlag-80p+tr} {vdd}
+ {tc0+22*per+tlag-86p} {vdd} {tc0+22*per+tlag-86p+tr} 0 {tc0+23*per+tlag-92p} 0 {tc0+23*per+tlag-92p+tr} {vdd} {tc0+24*per+tlag-98p} {vdd} {tc0+24*per+tlag-98p+tr} 0)
rsrcs ds_src ds 1k
rsrch dh_src dh 1k
cwires ds 0 20f
cwireh dh 0 20f
xfs ds ckc ckc_b qs vdd_bench 0 deser_dff wn=0.84 wp=1.68
xfh dh ckc ckc_b qh vdd_bench 0 deser_dff wn=0.84 wp=1.68
xqs qs qsb vdd_bench 0 deser_inv $ the nibble's own inverter
xqh qh qhb vdd_bench 0 deser_inv
cqs qsb 0 4f $ two flop inputs and wire
cqh qhb 0 4f

* dynamic nodes at rest: four unit flops whose clock stops after one rising edge
* The data flips once the stage is off, which leaves a single off device between the
* stored node and the opposite rail, the worst case for leakage. The slave pair is
* held with ck low and the master pair with ck high.
.param tr0=5n
vckr ckr_src 0 pwl(0 0 {tr0} 0 {tr0+tr} {vdd} {tr0+per/2} {vdd} {tr0+per/2+tr} 0)
vckm ckm_src 0 pwl(0 0 {tr0} 0 {tr0+tr} {vdd})
xckra ckr_src ckrb vdd_bench 0 deser_inv wn=0.84 wp=1.68
xckrb ckrb ckr vdd_bench 0 deser_inv wn=1.26 wp=2.52
xckma ckm_src ckmb vdd_bench 0 deser_inv wn=0.84 wp=1.68
xckmb ckmb ckm vdd_bench 0 deser_inv wn=1.26 wp=2.52
vdq1 dq1_src 0 pwl(0 0 1n {vdd} {tr0+per/2+300p} {vdd} {tr0+per/2+300p+tr} 0)
vdq0 dq0_src 0 pwl(0 0 {tr0+per/2+300p} 0 {tr0+per/2+300p+tr} {vdd})
vdm1 dm1_src 0 pwl(0 0 {tr0+300p} 0 {tr0+300p+tr} {vdd})
vdm0 dm0_src 0 pwl(0 0 1n {vdd} {tr0+300p} {vdd} {tr0+300p+tr} 0)
rdq1 dq1_src dq1 1k
rdq0 dq0_src dq0 1k
rdm1 dm1_src dm1 1k
rdm0 dm0_src dm0 1k
xrq1 dq1 ckr ckrb rq1 vdd_bench 0 deser_dff
xrq0 dq0 ckr ckrb rq0 vdd_bench 0 deser_dff
xrm1 dm1 ckm ckmb rm1 vdd_bench 0 deser_dff
xrm0 dm0 ckm ckmb rm0 vdd_bench 0 deser_dff
xlq1 rq1 lq1 vdd_bench 0 deser_inv $ lightest load of a flop, one flop input
xlq0 rq0 lq0 vdd_bench 0 deser_inv
xlm1 rm1 lm1 vdd_bench 0 deser_inv
xlm0 rm0 lm0 vdd_bench 0 deser_inv

.tran 5p {tstop} 0 10p

.control
set num_threads=1
run

let per = 2500e-12
let ui = 625e-12
let t0 = 0.5e-9
let tdat = t0 + 3 * per
let nbits = 80
* Every result starts at a value that fails its own check, because a failed meas
* or let keeps whatever the vector held before.
let tend = 0
let tend = time[length(time) - 1]
let tstop = tdat + (nbits / 4 + 4) * per
if tend lt tstop - 1e-12
  echo "ERROR: short waveform"
  quit 1
end
let vmid = 0.5 * v(vdd_dut)[length(time) - 1]
set vmv = "$&vmid"
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0

* phase pins and nibble clock
let tck0 = -1
let tck270 = -1
let tnck = -1
let tmark = tdat - 200e-12
meas tran tck0 when v(ck0)=$vmv rise=1 td=$&tmark > /dev/null
let tmark = tdat + 3 * ui - 200e-12
meas tran tck270 when v(ck270)=$vmv rise=1 td=$&tmark > /dev/null
meas tran tnck when v(xdut.nck)=$vmv rise=1 td=$&tck0 > /dev/null
if (tck0 lt 0) or (tck270 lt 0) or (tnck lt 0)
  echo "ERROR: phase or nibble clock edge missing"
  quit 1
end
let tbb = tck0 - tdat
let tbb270 = tck270 - tdat - 3 * ui
let tins = tnck - tck0

* word clocks from the supply ramp on
let tup = 1.2e-9
let cw = vector(64) * 0
let ncw = 0
let n = 1
let more = 1
while more gt 0
  let te = -1
  meas tran te when v(clk_word)=$vmv rise=$&n > /dev/null
  if (te lt 0) or (n gt 63)
    let more = 0
  else
    let cw[ncw] = te
    let ncw = ncw + 1
    let n = n + 1
  end
end
let c100 = vector(32) * 0
let nc100 = 0
let n = 1
let more = 1
while more gt 0
  let te = -1
  meas tran te when v(clk100)=$vmv rise=$&n > /dev/null
  if (te lt 0) or (n gt 31)
    let more = 0
  else
    let c100[nc100] = te
    let nc100 = nc100 + 1
    let n = n + 1
  end
end
if (ncw lt 8) or (nc100 lt 4)
  echo "ERROR: word clocks missing"
  quit 1
end

let clk_word_period_min = 1
let clk_word_period_max = 0
let divider_bad_periods = 0
let i = 1
while i lt ncw
  if cw[i - 1] gt tup
    let p = cw[i] - cw[i - 1]
    if p lt clk_word_period_min
      let clk_word_period_min = p
    end
    if p gt clk_word_period_max
      let clk_word_period_max = p
    end
    if abs(p - 2 * per) gt 20e-12
      let divider_bad_periods = divider_bad_periods + 1
    end
  end
  let i = i + 1
end
let clk100_period_min = 1
let clk100_period_max = 0
let clk100_skew = 0
let i = 0
while i lt nc100
  if i gt 0
    if c100[i - 1] gt tup
      let p = c100[i] - c100[i - 1]
      if p lt clk100_period_min
        let clk100_period_min = p
      end
      if p gt clk100_period_max
        let clk100_period_max = p
      end
      if abs(p - 4 * per) gt 20e-12
        let divider_bad_periods = divider_bad_periods + 1
      end
    end
  end
  if c100[i] gt tup
    let nearest = 1
    let m = 0
    while m lt ncw
      if abs(c100[i] - cw[m]) lt abs(nearest)
        let nearest = c100[i] - cw[m]
      end
      let m = m + 1
    end
    if abs(nearest) gt abs(clk100_skew)
      let clk100_skew = nearest
    end
  end
  let i = i + 1
end

* words: the last bit of the word captured at edge e is either the ck270 sample
* just before e or the one a ck0 cycle earlier; we keep the reading with fewer errors
let errors0 = 0
let errors1 = 0
let checked0 = 0
let checked1 = 0
let latency0 = 0
let latency1 = 0
let i = 0
while i lt ncw
  let e = cw[i]
  let ts = e + per
  if (e gt tdat) and (ts lt tend)
    let got = vector(8) * 0 - 1
    let m = 0
    foreach bit word0 word1 word2 word3 word4 word5 word6 word7
      let w = -1
      meas tran w find v($bit) at=$&ts > /dev/null
      let got[m] = w
      let m = m + 1
    end
    let m = 0
    while m lt 8
      if got[m] lt -0.5
        echo "ERROR: word sample missing"
        quit 1
      end
      let m = m + 1
    end
    let last = 4 * floor((e - tdat - tbb270 - 3 * ui) / per) + 3
    let c = 0
    while c lt 2
      let jl = last - 4 * c
      if (jl - 7 ge 0) and (jl le nbits - 1)
        let wrong = 0
        let m = 0
        while m lt 8
          let bit = got[m] gt vmid
          if bit ne sent[jl - 7 + m]
            let wrong = wrong + 1
          end
          let m = m + 1
        end
        let lat = e - (tdat + jl * ui + tbb270)
        if c eq 0
          let errors0 = errors0 + wrong
          let checked0 = checked0 + 8
          if lat gt latency0
            let latency0 = lat
          end
        else
          let errors1 = errors1 + wrong
          let checked1 = checked1 + 8
          if lat gt latency1
            let latency1 = lat
          end
        end
      end
      let c = c + 1
    end
  end
  let i = i + 1
end
if errors1 lt errors0
  let word_bits_checked = checked1
  let word_bits_wrong = errors1
  let latency = latency1
else
  let word_bits_checked = checked0
  let word_bits_wrong = errors0
  let latency = latency0
end
if word_bits_checked lt 48
  echo "ERROR: too few words checked"
  quit 1
end

* nibble register timing at the pins, every data edge
let tlead = tdat - 100e-12
let setup_raw = 1
let hold_raw = 1
let delay_min = 1
let delay_max = -1
let ncross = 0
let k = 0
foreach line d0 d1 d2 d3
  let n = 1
  let more = 1
  while more gt 0
    let tc = -1
    meas tran tc when v($line)=$vmv cross=$&n td=$&tlead > /dev/null
    if tc lt 0
      let more = 0
    else
      let cyc = floor((tc - tdat - k * ui - tbb) / per)
      let setup_edge = tdat + (cyc + 1) * per + tbb + tins - tc
      let hold_edge = tc - (tdat + cyc * per + tbb + tins)
      let delay = tc - (tdat + cyc * per + k * ui + tbb)
      if setup_edge lt setup_raw
        let setup_raw = setup_edge
      end
      if hold_edge lt hold_raw
        let hold_raw = hold_edge
      end
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
      let ncross = ncross + 1
      let n = n + 1
    end
  end
  let k = k + 1
end
if ncross lt 20
  echo "ERROR: too few data edges"
  quit 1
end

* word outputs after the clk_word edge, for the logic's input timing
let word_delay_min = 1
let word_delay_max = -1
foreach bit word0 word1 word2 word3 word4 word5 word6 word7
  let n = 1
  let more = 1
  while more gt 0
    let tc = -1
    meas tran tc when v($bit)=$vmv cross=$&n td=$&tdat > /dev/null
    if tc lt 0
      let more = 0
    else
      let i = 0
      while i lt ncw
        if (cw[i] lt tc) and (tc - cw[i] lt 2 * per)
          let dw = tc - cw[i]
          if dw lt word_delay_min
            let word_delay_min = dw
          end
          if dw gt word_delay_max
            let word_delay_max = dw
          end
        end
        let i = i + 1
      end
      let n = n + 1
    end
  end
end
if word_delay_max lt 0
  echo "ERROR: no word output edges"
  quit 1
end

* power of the deserialiser over eight word periods
let pstart = tdat
let pstop = tdat + 16 * per
let iavg = 1
meas tran iavg avg i(vdd_dut) from=$&pstart to=$&pstop > /dev/null
if iavg gt 0
  echo "ERROR: supply current missing"
  quit 1
end
let vsupply = v(vdd_dut)[length(time) - 1]

* flop setup and hold: the last offset with clock-to-q within 10 % of its value
* in the first two cycles (data rising, then falling)
let tc0 = 2e-9
let tr0 = 5e-9
let tsu = -1
let thold = -1
let sweep = 0
while sweep lt 2
  if sweep eq 0
    set data = ds
    set out = qs
    let sign = 1
    let skip = 0
  else
    set data = dh
    set out = qh
    let sign = -1
    let skip = 1
  end
  let last_pass = -1
  let nominal_odd = 1
  let nominal_even = 1
  let m = 1
  let failed = 0
  while (m le 24) and (failed eq 0)
    let tlo = tc0 + m * per - 200e-12
    let nc = m + skip
    let tck = -1
    let td = -1
    let tq = -1
    meas tran tck when v(ckc)=$vmv rise=1 td=$&tlo > /dev/null
    meas tran td when v($data)=$vmv cross=$&nc > /dev/null
    meas tran tq when v($out)=$vmv cross=1 td=$&tck > /dev/null
    if (tck lt 0) or (td lt 0)
      echo "ERROR: sweep edge missing"
      quit 1
    end
    let cq = tq - tck
    if m eq 1
      let nominal_odd = cq
    end
    if m eq 2
      let nominal_even = cq
    end
    let nominal = nominal_even
    if m - 2 * floor(m / 2) eq 1
      let nominal = nominal_odd
    end
    if (tq gt 0) and (cq le 1.1 * nominal)
      let last_pass = sign * (tck - td)
    else
      let failed = 1
    end
    let m = m + 1
  end
  if (failed eq 0) or (m lt 4)
    echo "ERROR: a flop timing sweep did not end in a failure after two passes"
    quit 1
  end
  if sweep eq 0
    let tsu = last_pass
  else
    let thold = last_pass
  end
  let sweep = sweep + 1
end

* dynamic nodes: the drift toward the other rail over the longest hold, half a word-clock
* period, from 200 ps after the clock edge (the clock's own kick has settled by then), and
* the time to cross the midpoint; a node that never crosses is given the rest of the run
let hold_longest = per
let tslave = -1
let tmaster = -1
let tmark = tr0 - 200e-12
meas tran tmaster when v(ckm)=$vmv rise=1 td=$&tmark > /dev/null
let tmark = tr0 + per / 4
meas tran tslave when v(ckr)=$vmv fall=1 td=$&tmark > /dev/null
if (tslave lt 0) or (tmaster lt 0)
  echo "ERROR: rest clock edges missing"
  quit 1
end
let dynamic_droop = -1
let dynamic_retention = 1
let dynamic_retention_reached = 0
let c = 0
foreach node rq1 rq0 xrm1.m xrm0.m
  if c lt 2
    let tstart = tslave
  else
    let tstart = tmaster
  end
  let tlook = tstart + hold_longest
  let tsettle = tstart + 200e-12
  let vstart = -10
  let vlook = -10
  meas tran vstart find v($node) at=$&tsettle > /dev/null
  meas tran vlook find v($node) at=$&tlook > /dev/null
  if (vstart lt -1) or (vlook lt -1)
    echo "ERROR: rest node $node not sampled"
    quit 1
  end
  if (vstart lt 1.8 * vmid) and (vstart gt 0.2 * vmid)
    echo "ERROR: rest node $node not at a rail when its hold starts"
    quit 1
  end
  if vstart gt vmid
    let drift = vstart - vlook
  else
    let drift = vlook - vstart
  end
  if drift lt 0
    let drift = 0
  end
  if drift gt dynamic_droop
    let dynamic_droop = drift
  end
  let tcross = -1
  meas tran tcross when v($node)=$vmv cross=1 td=$&tstart > /dev/null
  if tcross gt 0
    let kept = tcross - tstart
    let dynamic_retention_reached = 1
  else
    let kept = tend - tstart
  end
  if kept lt dynamic_retention
    let dynamic_retention = kept
  end
  let c = c + 1
end

setplot const
let dynamic_droop_mv = 1e3 * tran1.dynamic_droop
let dynamic_retention_ns = 1e9 * tran1.dynamic_retention
let dynamic_retention_reached = tran1.dynamic_retention_reached
let dynamic_hold_ns = 1e9 * tran1.hold_longest
let ck_buffer_ps = 1e12 * tran1.tbb
let nibble_clock_insertion_ps = 1e12 * tran1.tins
let d_delay_min_ps = 1e12 * tran1.delay_min
let d_delay_max_ps = 1e12 * tran1.delay_max
let setup_raw = tran1.setup_raw
let hold_raw = tran1.hold_raw
let data_edges = tran1.ncross
let word_bits_checked = tran1.word_bits_checked
let word_bits_wrong = tran1.word_bits_wrong
let deser_latency_ps = 1e12 * tran1.latency
let clk_word_period_min_ps = 1e12 * tran1.clk_word_period_min
let clk_word_period_max_ps = 1e12 * tran1.clk_word_period_max
let clk100_period_min_ps = 1e12 * tran1.clk100_period_min
let clk100_period_max_ps = 1e12 * tran1.clk100_period_max
let clk100_skew_ps = 1e12 * tran1.clk100_skew
let divider_bad_periods = tran1.divider_bad_periods
let deser_power_mw = -1e3 * tran1.iavg * tran1.vsupply
let word_delay_min_ps = 1e12 * tran1.word_delay_min
let word_delay_max_ps = 1e12 * tran1.word_delay_max

let setup_time_ps = 1e12 * tran1.tsu
let hold_time_ps = 1e12 * tran1.thold
let nibble_setup_slack_ps = 1e12 * (setup_raw - tran1.tsu)
let nibble_hold_slack_ps = 1e12 * (hold_raw - tran1.thold)
let ok = 0
let ok = (setup_time_ps gt -500) and (hold_time_ps gt -500) and (setup_raw lt 0.9) and (hold_raw lt 0.9) and (d_delay_max_ps gt 0) and (deser_power_mw gt 0) and (word_bits_checked gt 0) and (dynamic_droop_mv ge 0)
if ok eq 0
  echo "ERROR: a result is missing"
  quit 1
end
print word_bits_checked word_bits_wrong deser_latency_ps
print nibble_setup_slack_ps nibble_hold_slack_ps setup_time_ps hold_time_ps
print d_delay_min_ps d_delay_max_ps data_edges ck_buffer_ps nibble_clock_insertion_ps
print clk_word_period_min_ps clk_word_period_max_ps clk100_period_min_ps clk100_period_max_ps
print clk100_skew_ps divider_bad_periods word_delay_min_ps word_delay_max_ps deser_power_mw
print dynamic_hold_ns dynamic_droop_mv dynamic_retention_ns dynamic_retention_reached
quit 0
.endc
.end
