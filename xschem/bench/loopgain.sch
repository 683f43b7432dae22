v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias_dut.sym} 0 0 0 0 {name=xbias cell="tcleval(ldo_bias_$::ldo_kit)"}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=pbias}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} -100 100 0 0 {name=l6 lab=vcn}
C {amp_dut.sym} 0 200 0 0 {name=xamp cell="tcleval(ldo_amp_$::ldo_kit)"}
C {lab_pin.sym} -100 200 0 0 {name=l7 lab=vin}
C {lab_pin.sym} -100 220 0 0 {name=l8 lab=0}
C {lab_pin.sym} -100 240 0 0 {name=l9 lab=vfb}
C {lab_pin.sym} -100 260 0 0 {name=l10 lab=vref}
C {lab_pin.sym} -100 280 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} -100 300 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} -100 320 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} -100 340 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} -100 360 0 0 {name=l15 lab=x1}
C {lab_pin.sym} -100 380 0 0 {name=l16 lab=out2}
C {sink_dut.sym} 0 480 0 0 {name=xsink cell="tcleval(ldo_sink_$::ldo_kit)"}
C {lab_pin.sym} -100 480 0 0 {name=l17 lab=m13_drain}
C {lab_pin.sym} -100 500 0 0 {name=l18 lab=out2}
C {lab_pin.sym} -100 520 0 0 {name=l19 lab=0}
C {pass_dut.sym} 0 600 0 0 {name=xpass cell="tcleval(ldo_pass_$::ldo_kit)"}
C {lab_pin.sym} -100 600 0 0 {name=l20 lab=vin}
C {lab_pin.sym} -100 620 0 0 {name=l21 lab=gate}
C {lab_pin.sym} -100 640 0 0 {name=l22 lab=mp_drain}
C {lab_pin.sym} -100 660 0 0 {name=l61 lab=pbias}
C {cc_dut.sym} 0 720 0 0 {name=xcc cell="tcleval(ldo_cc_$::ldo_kit)"}
C {lab_pin.sym} -100 720 0 0 {name=l23 lab=x1}
C {lab_pin.sym} -100 740 0 0 {name=l24 lab=vout}
C {cc_dut.sym} 0 840 0 0 {name=xcm cell="tcleval(ldo_cm_$::ldo_kit)"}
C {lab_pin.sym} -100 840 0 0 {name=l55 lab=gate}
C {lab_pin.sym} -100 860 0 0 {name=l56 lab=vout}
C {vsource.sym} -400 0 0 0 {name=Vref value="dc \{vref\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l25 lab=vref}
C {lab_pin.sym} -400 30 0 0 {name=l26 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vvin value="dc \{vdd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l27 lab=vin}
C {lab_pin.sym} -300 30 0 0 {name=l28 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vsense value=0}
C {lab_pin.sym} 200 -30 0 0 {name=l29 lab=vout}
C {lab_pin.sym} 200 30 0 0 {name=l30 lab=load}
C {bsource.sym} 300 0 0 0 {name=Bload VAR=I FUNC="v(set) * (1 + 0.1 * v(shape)) * min(max(v(load) / 0.2, 0), 1) * min(max(v(load) / 0.2, 0), 1) * (3 - 2 * min(max(v(load) / 0.2, 0), 1))"}
C {lab_pin.sym} 300 -30 0 0 {name=l31 lab=load}
C {lab_pin.sym} 300 30 0 0 {name=l32 lab=0}
C {capa.sym} 400 0 0 0 {name=Cload value=\{cload\}}
C {lab_pin.sym} 400 -30 0 0 {name=l33 lab=vout}
C {lab_pin.sym} 400 30 0 0 {name=l34 lab=0}
C {vsource.sym} 500 0 0 0 {name=Vset value="dc \{iload\}"}
C {lab_pin.sym} 500 -30 0 0 {name=l35 lab=set}
C {lab_pin.sym} 500 30 0 0 {name=l36 lab=0}
C {vsource.sym} 600 0 0 0 {name=Vshape value="pwl(0 0 1 0)"}
C {lab_pin.sym} 600 -30 0 0 {name=l37 lab=shape}
C {lab_pin.sym} 600 30 0 0 {name=l38 lab=0}
C {vsource.sym} 300 300 0 0 {name=Vprobe_mp value="dc 0 ac 0"}
C {lab_pin.sym} 300 270 0 0 {name=l41 lab=vout}
C {lab_pin.sym} 300 330 0 0 {name=l42 lab=mp_drain}
C {isource.sym} 400 300 0 0 {name=Iprobe_mp value="dc 0 ac 0"}
C {lab_pin.sym} 400 270 0 0 {name=l43 lab=0}
C {lab_pin.sym} 400 330 0 0 {name=l44 lab=vout}
C {vsource.sym} 300 450 0 0 {name=Vprobe_m13 value="dc 0 ac 0"}
C {lab_pin.sym} 300 420 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 300 480 0 0 {name=l46 lab=m13_drain}
C {isource.sym} 400 450 0 0 {name=Iprobe_m13 value="dc 0 ac 0"}
C {lab_pin.sym} 400 420 0 0 {name=l47 lab=0}
C {lab_pin.sym} 400 480 0 0 {name=l48 lab=gate}
C {vsource.sym} 300 600 0 0 {name=Vprobe_vfb value="dc 0 ac 0"}
C {lab_pin.sym} 300 570 0 0 {name=l49 lab=vfb}
C {lab_pin.sym} 300 630 0 0 {name=l50 lab=vout}
C {isource.sym} 400 600 0 0 {name=Iprobe_vfb value="dc 0 ac 0"}
C {lab_pin.sym} 400 570 0 0 {name=l51 lab=0}
C {lab_pin.sym} 400 630 0 0 {name=l52 lab=vfb}
C {vsource.sym} 700 0 0 0 {name=Vrecord value="dc \{record\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l59 lab=compare}
C {lab_pin.sym} 800 30 0 0 {name=l60 lab=0}
C {vsource.sym} 800 0 0 0 {name=Vcompare value="dc \{vfb\}"}
C {lab_pin.sym} 700 -30 0 0 {name=l57 lab=record}
C {lab_pin.sym} 700 30 0 0 {name=l58 lab=0}
C {capa.sym} 500 450 0 0 {name=Cground value=1e-18}
C {lab_pin.sym} 500 420 0 0 {name=l53 lab=out2}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=0}
C {code_shown.sym} -400 900 0 0 {name=control only_toplevel=false value=".param iload=0.5m cload=100p record=1 vfb=1
* The load-step records run only where record is 1: the sizer screens its
* candidates with the loop gains alone. The break at vfb runs only where vfb
* is 1: the sizer does not read it.
* The load current (volts of Vset) falls to zero as vout falls from 0.2 V, so
* that no operating-point search can pull vout below ground. It falls as
* 3 u^2 - 2 u^3 of u = vout / 0.2 V, without a kink at 0.2 V: with a straight
* ramp no operating point of the SG13G2 loop-gain deck was found at ss_cold.
* It steps up by a tenth as Vshape rises from 0 V to 1 V, set below.
.control
set wr_singlescale
set wr_vecnames

* LOOP AROUND MP
* Broken in series with the MP drain, with out2 at ac ground, so that no path
* through M13 is left
alter cground 1e9
alter vprobe_mp acmag=1
ac dec 40 1 10g
alter vprobe_mp acmag=0
alter iprobe_mp acmag=1
ac dec 40 1 10g
alter iprobe_mp acmag=0
alter cground 1e-18

* REST OF THE LOOP
* Broken in series with the M13 drain, which the outer loop and the loop through
* Cc both pass, with the loop around MP closed
alter vprobe_m13 acmag=1
ac dec 40 1 10g
alter vprobe_m13 acmag=0
alter iprobe_m13 acmag=1
ac dec 40 1 10g
alter iprobe_m13 acmag=0

* VFB
* The break of the earlier bench, printed for comparison
if @vcompare[dc] gt 0.5
  alter vprobe_vfb acmag=1
  ac dec 40 1 10g
  alter vprobe_vfb acmag=0
  alter iprobe_vfb acmag=1
  ac dec 40 1 10g
  alter iprobe_vfb acmag=0
end

* LOOP GAINS
* Voltage and current injection combined: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(mp_drain) / ac1.v(vout)
let ti = ac2.i(vprobe_mp) / (1 - ac2.i(vprobe_mp))
let loop_mp = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.v(m13_drain) / ac3.v(gate)
let ti = ac4.i(vprobe_m13) / (1 - ac4.i(vprobe_m13))
let loop_m13 = (tv * ti - 1) / (tv + ti + 2)
if @vcompare[dc] gt 0.5
  let tv = -ac5.v(vout) / ac5.v(vfb)
  let ti = ac6.i(vprobe_vfb) / (1 - ac6.i(vprobe_vfb))
  let loop_vfb = (tv * ti - 1) / (tv + ti + 2)
  wrdata loopgain.txt loop_mp loop_m13 loop_vfb
else
  wrdata loopgain.txt loop_mp loop_m13
end

* LOAD STEP
* From the two loop gains: the fastest crossover (one frequency step above the
* last point at 0 dB or more) sets the edge, a quarter period, and the first
* record, 25 periods. A slower crossover gets a record of its own, and so does
* the lowest frequency at which the gain is at 0 dB or more and the phase within
* 45 degrees of -180 degrees, three periods long. Each record takes at most a
* hundredth of a period of its frequency as its time step: a twentieth read the
* ringing of a second-order loop a third too high. Gear integration keeps the
* modes that a long time step can't follow from ringing in the record.
* With the default tolerances SG13G2 stops on a time step too small in the
* bias core; a charge tolerance of 1e-16 C with a truncation-error factor of 1
* lets the records run. A relative tolerance of 1e-4 in its place ran them too,
* but also tightens the record's operating point, which then failed at ss_cold.
let hz = real(frequency)
let top = vecmax(hz)
let fast = 0
let slow = top
let low = top
foreach name loop_mp loop_m13
  let above = mag($name) ge 1
  if vecmax(above) gt 0
    let last = vecmax(hz * above) * 1.06
    if last gt fast
      let fast = last
    end
    if last lt slow
      let slow = last
    end
    let phase = cph($name) * 180 / pi
    let distance = abs(phase + 180 - 360 * floor((phase + 180) / 360 + 0.5))
    let near = above * (distance le 45)
    let first = vecmin(hz + (1 - near) * 1e30)
    if first lt low
      let low = first
    end
  end
end
let edge = 1 / (4 * fast)
let start = 2 / fast
let finish = start + edge
let span = 25 / fast
let step = 1 / (100 * fast)
let stop = finish + span
let slow_record = slow lt fast
let slow_step = 1 / (100 * slow)
let slow_stop = finish + 25 / slow
if slow_record
  let span = 25 / slow
end
let long_record = 3 / low gt span
let long_step = 1 / (100 * low)
let long_stop = finish + 3 / low
let fast = fast * (@vrecord[dc] gt 0.5)
if fast gt 0
  if fast lt top
    echo load step at $&start s with an edge of $&edge s
    alter @vshape[pwl] = [ 0 0 $&start 0 $&finish 1 ]
    set slow_record = $&slow_record
    set slow_step = $&slow_step
    set slow_stop = $&slow_stop
    set long_record = $&long_record
    set long_step = $&long_step
    set long_stop = $&long_stop
    option method=gear chgtol=1e-16 trtol=1
    echo record to $&stop s with a time step of $&step s
    tran $&step $&stop 0 $&step
    wrdata ringing.txt v(vout) i(vsense)
    if $slow_record
      echo record to $slow_stop s with a time step of $slow_step s
      tran $slow_step $slow_stop 0 $slow_step
      wrdata ringing_slow.txt v(vout) i(vsense)
    end
    if $long_record
      echo record to $long_stop s with a time step of $long_step s
      tran $long_step $long_stop 0 $long_step
      wrdata ringing_long.txt v(vout) i(vsense)
    end
  end
end
.endc"}
