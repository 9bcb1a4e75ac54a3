loop_int_cm: common-mode loops of the ripple loop's integrator, running and in reset; Tian probes at the leaves' CM joins
.param vdd=3.3
.param vi=1 ii=0 brk=1 rst=0
.include lib/corner_tt.spice
.include build/netlist/bias.spice
.include build/netlist/rrl_sense.spice
.include build/netlist/rrl_int.spice
.include build/netlist/stage1.spice

* supply and reference
Vdda vdda 0 {vdd}
Iref vdda iref 10u
xbias vdda 0 iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias
Vld ld 0 2.3
Rsp ld ib_spin 1k
Rs2 ld ib_s2 1k

* DC servo in place of the ripple loop: it holds the integrator's output balanced and is open
* above a microhertz
Bservo vds 0 v=0.3*(v(vip)-v(vin))
Rservo vds vd 1e9
Cservo vd 0 1
Bp sp 0 v=v(vcm)+v(vd)/2
Bn sn 0 v=v(vcm)-v(vd)/2
Rp sp inp 1k
Rn sn inn 1k

* choppers straight; the in-phase integrator running or in reset, the quadrature one in reset
Vhi hi 0 {vdd}
Vlo lo 0 0
Vrst rsts 0 {vdd*rst}
Rc hi c 1k
Rcn lo cn 1k
Rq hi q 1k
Rqn lo qn 1k
Rri rsts rsti 1k
Rrq hi rstq 1k

xsense vdda 0 ib_sense vip vin vqp vqn inp inn c cn q qn iip iin iqp iqn scmo scmi cmq cmq rrl_sense
xint_i vdda 0 ib_int_i vcm iip iin vip vin rsti vip vin icmo icmi rrl_int
xint_q vdda 0 ib_int_q vcm iqp iqn vqp vqn rstq vqp vqn icmq icmq rrl_int

* folded nodes held at their potential
Vop op 0 0.45
Rfp op foldp 10
Rfn op foldn 10
* feedback transconductors inside stage1, the rest of stage1 held at its operating point
Vs1in s1in 0 1.3
Vvg2 vg2 0 1.06
Ren hi en 1k
Renn lo enn 1k
xs1 vdda 0 ib_s1 vcm s1in s1in s1in s1in o1p o1n vg2 foldp foldn vip vin vqp vqn ib_gm_i ib_gm_q
+ hi lo hi lo hi lo lo hi en enn hi cm1 cm1 stage1

* Tian probes at both CM joins, driven one at a time (brk=1 the integrator's CMFB,
* brk=2 the sense sinks' trim): voltage in series, current into the gate side
Vti icmi icmo dc 0 ac {vi*(brk==1)}
Iti 0 icmi dc 0 ac {ii*(brk==1)}
Vts scmi scmo dc 0 ac {vi*(brk==2)}
Its 0 scmi dc 0 ac {ii*(brk==2)}

.control
set noaskquit
set lowest = 180
set found = 0
foreach state 0 1
  foreach loop 1 2
    alterparam rst = $state
    alterparam brk = $loop
    alterparam vi = 1
    alterparam ii = 0
    reset
    ac dec 20 0.1 1g
    if $loop = 1
      let v1 = v(icmi)
      let i1 = i(Vti)
    else
      let v1 = v(scmi)
      let i1 = i(Vts)
    end
    set first = $curplot
    alterparam vi = 0
    alterparam ii = 1
    reset
    ac dec 20 0.1 1g
    if $loop = 1
      let v2 = v(icmi)
      let i2 = i(Vti)
    else
      let v2 = v(scmi)
      let i2 = i(Vts)
    end
    let t = -1/(1-1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let tmax = vecmax(tdb)
    let tmin = vecmin(tdb)
    let dcdb = tdb[0]
    if $loop = 1
      set name = "integrator CMFB"
      set tag = cmfb_running
      if $state = 1
        set tag = cmfb_reset
      end
    else
      set name = "sense sink trim"
      set tag = trim_running
      if $state = 1
        set tag = trim_reset
      end
    end
    set mode = "running"
    if $state = 1
      set mode = "in reset"
    end
    if tmax > 0
      if tmin < 0
        meas ac unity_$tag when tdb=0 fall=last
        meas ac phase_$tag find tph when tdb=0 fall=last
        let pm = 180 + phase_$tag
        echo "$name, $mode: $&pm deg, $&dcdb dB at 0.1 Hz"
        if $&pm < $lowest
          set lowest = "$&pm"
        end
        set found = 1
      else
        echo "$name, $mode: no unity crossing up to 1 GHz"
      end
    else
      echo "$name, $mode: return ratio below 0 dB at every frequency ($&dcdb dB at 0.1 Hz), so no margin to judge"
    end
  end
end
if $found = 1
  echo "pm_deg = $lowest"
end
.endc
.end
