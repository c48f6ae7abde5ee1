jestra model parameters: balance of the followers, preamplifier and trim dac
* model/bench/model.py puts the corner's header and netlist ahead of this deck and reads model_chain.txt

.param cmout={vdd - 0.5}
.csparam vsupply = {vdd}

vdd vdd 0 dc {vdd}

* bias, its core outputs on their usual loads
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xmq iq iq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmin imin imin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail vdd vdd itail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim code at the drivers' full-swing levels, set bit by bit below
vt7 t7 0 dc {vdd}
vt7b t7b 0 dc {0}
vt6 t6 0 dc {0}
vt6b t6b 0 dc {vdd}
vt5 t5 0 dc {0}
vt5b t5b 0 dc {vdd}
vt4 t4 0 dc {0}
vt4b t4b 0 dc {vdd}
vt3 t3 0 dc {0}
vt3b t3b 0 dc {vdd}
vt2 t2 0 dc {0}
vt2b t2b 0 dc {vdd}
vt1 t1 0 dc {0}
vt1b t1b 0 dc {vdd}
vt0 t0 0 dc {0}
vt0b t0b 0 dc {vdd}

* followers, preamplifier and dac, the integrators set by their common mode and difference
vdiff vd 0 dc 0
ehp hp 0 vd 0 0.5
ehn hn 0 vd 0 -0.5
vcm cm 0 dc {cmout}
ep chain_p cm hp 0 1
en chain_n cm hn 0 1
xfol vdd 0 chain_p chain_n vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
xdac vdd 0 idac t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b oa ob trimdac

.control
set noaskquit
* every operating point starts with gmin stepping, which the first newton attempt only delays
option noopiter
setplot const
echo # model chain parameters > model_chain.txt

* followers: slope of fp against the integrator voltage
op
let cmnow = v(cm)
set cmout = "$&cmnow"
setplot const
let cm_hi = $cmout + 0.01
let cm_lo = $cmout - 0.01
set cm_hi = "$&cm_hi"
set cm_lo = "$&cm_lo"
alter vcm dc = $cm_hi
op
let fpnow = v(fp)
echo follower $cm_hi $&fpnow >> model_chain.txt
alter vcm dc = $cm_lo
op
let fpnow = v(fp)
echo follower $cm_lo $&fpnow >> model_chain.txt
alter vcm dc = $cmout

* balance of the chain at the segment codes and the binary bits, from a sweep of 3 mv around a
* nominal step of 0.45 mv, because the preamplifier saturates far from balance
setplot const
let codes = vector(13)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 64
let codes[3] = 96
let codes[4] = 128
let codes[5] = 160
let codes[6] = 192
let codes[7] = 224
let codes[8] = 1
let codes[9] = 2
let codes[10] = 4
let codes[11] = 8
let codes[12] = 16
let j = 0
while j < 13
  let code_now = codes[j]
  let low = (128 - code_now)*0.45m - 1.5m
  let high = low + 3m
  set code_now = "$&code_now"
  set low = "$&low"
  set high = "$&high"
  let b = 0
  while b < 8
    let level = vsupply*(floor(code_now/2^b) - 2*floor(code_now/2^(b + 1)))
    let inverse = vsupply - level
    set b = "$&b"
    set level = "$&level"
    set inverse = "$&inverse"
    alter vt$b dc = $level
    alter vt{$b}b dc = $inverse
    let b = b + 1
  end
  dc vdiff $low $high 1.5m
  let x = v(oa) - v(ob)
  let slope = (x[2] - x[0])/3m
  let balance = v(vd)[1] - x[1]/slope
  let bend = (x[2] + x[0] - 2*x[1])/(x[2] - x[0])
  echo balance $code_now $&balance $&slope $&bend >> model_chain.txt
  setplot const
  let j = j + 1
end
echo done >> model_chain.txt
.endc
.end
