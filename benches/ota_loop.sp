ota loop gain in the filter, each clock phase frozen
.include ../circuits/gic.spice
.csparam vdd={vdd}

vsupply vdd 0 {vdd}
xbias ibias_a ibias_b ibias_vcm monitor isense vdd 0 bias
xvcm vcm ibias_vcm vdd 0 vcm
xcore vin vcm a b c va vb vout run reset lowpass highpass bandpass notch_bandpass notch_highpass notch_lowpass cn f0_0 f0_1 f0_2 f0_3 q_0 q_1 q_2 p1 p1b p2 p2b vdd 0 gic
xota_a a b outa ibias_a vdd 0 ota
xota_b b c outb ibias_b vdd 0 ota
xtest testbus vout va vb vcm monitor sel_vout sel_va sel_vb sel_vcm sel_monitor vdd 0 testbus

* breaks at the ota outputs, a voltage and a current injection each
vbreaka va outa dc 0 ac 0
iinjecta 0 va dc 0 ac 0
vbreakb vb outb dc 0 ac 0
iinjectb 0 vb dc 0 ac 0

* A frozen phase leaves plates with no dc path. These inductors hold the reset state's
* operating point (a at vcm, each ota a follower). They resonate with the plates near
* 10 Hz and are open over the sweep, which starts at 100 Hz. rshunt gives the series
* nodes of the q halves a level.
lholda a vcm 1e9
lholdb va b 1e9
lholdc vb c 1e9
* klu for speed
.options rshunt=1e12 klu
* The first stage's output sits on a node of about 74 dB of gain, which the default reltol
* leaves up to 1.5 mV off and the margin 0.4 deg off at ff_hot. reltol 1e-4 agrees with 1e-6.
.param reltol=1e-4
.csparam reltol={reltol}
.csparam vntol={min(1e-6, reltol/100)}
* points a decade, within 0.12 deg of 40 in every case at the three corners
.param decade=20
.csparam decade={decade}
* start at vcm, spares gmin stepping
.nodeset v(a)={vdd/2} v(b)={vdd/2} v(c)={vdd/2} v(va)={vdd/2} v(vb)={vdd/2} v(vcm)={vdd/2}
* and near the bias reference's levels, without which each case at ss_cold took gmin stepping
.nodeset v(xbias.pgate)={vdd-1.05} v(xbias.ngate)=0.5

* input, loads and pad
vsource source 0 {vdd/2+0.1}
rsource source vin 1k
cvout vout 0 2p
ctestbus testbus 0 10p

* control levels, set for each case below
vrun run 0 {vdd}
vreset reset 0 0
vlowpass lowpass 0 0
vhighpass highpass 0 0
vbandpass bandpass 0 0
vnotch_bandpass notch_bandpass 0 {vdd}
vnotch_highpass notch_highpass 0 {vdd}
vnotch_lowpass notch_lowpass 0 {vdd}
vcn cn 0 {vdd}
vf0_0 f0_0 0 {vdd}
vf0_1 f0_1 0 0
vf0_2 f0_2 0 0
vf0_3 f0_3 0 0
vq_0 q_0 0 {vdd}
vq_1 q_1 0 0
vq_2 q_2 0 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vsel_vout sel_vout 0 0
vsel_va sel_va 0 0
vsel_vb sel_vb 0 0
vsel_vcm sel_vcm 0 0
vsel_monitor sel_monitor 0 0

.save v(va) v(vb) v(outa) v(outb) i(vbreaka) i(vbreakb)

.control
set num_threads=1
option reltol=$&reltol vntol=$&vntol
let failed = 0

* levels by topology, in the order notch, highpass, bandpass, lowpass
compose lowpasslevel values 0 0 0 1
compose highpasslevel values 0 1 0 0
compose bandpasslevel values 0 0 1 0
compose notchbandpasslevel values 1 0 1 0
compose notchhighpasslevel values 1 1 0 0
compose notchlowpasslevel values 1 0 0 1
compose cnlevel values 1 1 1 0

* the run and reset states at q code 1 in every topology, with the test bus off, on the
* output of the ota under test, and on vout
let resetstate = 0
foreach state run reset
  let o = 0
  foreach ota a b
    foreach code 1 15
      let t = 0
      foreach topology notch highpass bandpass lowpass
        foreach phase 1 2
          let u = 0
          foreach bus off own vout
            echo "case ota $ota, f0 code $code, $topology, phase $phase, $state state, test bus $bus"
            let wide = $code gt 1
            let first = 2 - $phase
            alter vrun dc = vdd*(1 - resetstate)
            alter vreset dc = vdd*resetstate
            alter vlowpass dc = vdd*lowpasslevel[t]
            alter vhighpass dc = vdd*highpasslevel[t]
            alter vbandpass dc = vdd*bandpasslevel[t]
            alter vnotch_bandpass dc = vdd*notchbandpasslevel[t]
            alter vnotch_highpass dc = vdd*notchhighpasslevel[t]
            alter vnotch_lowpass dc = vdd*notchlowpasslevel[t]
            alter vcn dc = vdd*cnlevel[t]
            alter vf0_1 dc = vdd*wide
            alter vf0_2 dc = vdd*wide
            alter vf0_3 dc = vdd*wide
            alter vp1 dc = vdd*first
            alter vp1b dc = vdd*(1 - first)
            alter vp2 dc = vdd*(1 - first)
            alter vp2b dc = vdd*first
            let own = u eq 1
            alter vsel_va dc = vdd*own*(1 - o)
            alter vsel_vb dc = vdd*own*o
            alter vsel_vout dc = vdd*(u eq 2)

            * voltage injection
            alter @vbreaka[acmag] = 1 - o
            alter @vbreakb[acmag] = o
            alter @iinjecta[acmag] = 0
            alter @iinjectb[acmag] = 0
            ac dec $&decade 100 100meg
            let tv = -v(out{$ota})/v(v{$ota})
            set voltageplot = $curplot

            * current injection
            alter @vbreaka[acmag] = 0
            alter @vbreakb[acmag] = 0
            alter @iinjecta[acmag] = 1 - o
            alter @iinjectb[acmag] = o
            ac dec $&decade 100 100meg
            let tv = {$voltageplot}.tv
            let returned = -i(vbreak{$ota})
            let ti = -returned/(returned + 1)

            * middlebrook's double injection, exact for any impedance at the break
            let loop = (tv*ti - 1)/(tv + ti + 2)
            let magnitude = db(loop)
            let angle = 180/pi*cph(loop)
            let hertz = real(frequency)

            * worst margin over every unity crossing
            let points = length(magnitude)
            let crossings = 0
            let pm_deg = 1e99
            let ugf_khz = 0
            let k = 0
            while k lt points - 1
              if magnitude[k]*magnitude[k+1] le 0 and magnitude[k] ne magnitude[k+1]
                let share = magnitude[k]/(magnitude[k] - magnitude[k+1])
                let margin = 180 + angle[k] + share*(angle[k+1] - angle[k])
                let margin = margin - 360*floor((margin + 180)/360)
                if margin lt pm_deg
                  let pm_deg = margin
                  let ugf_khz = hertz[k]*(hertz[k+1]/hertz[k])^share/1e3
                end
                let crossings = crossings + 1
              end
              let k = k + 1
            end
            let closed = magnitude[0] gt 0
            if crossings = 0
              echo "no unity crossing for ota $ota, f0 code $code, $topology, phase $phase, $state state, test bus $bus"
              let failed = failed + 1
            else
              if closed = 0
                echo "loop gain not above unity at 100 Hz for ota $ota, f0 code $code, $topology, phase $phase, $state state, test bus $bus"
                let failed = failed + 1
              else
                print pm_deg ugf_khz
              end
            end
            destroy all
            let u = u + 1
          end
        end
        let t = t + 1
      end
    end
    let o = o + 1
  end
  let resetstate = 1
end

if failed gt 0
  echo failed cases $&failed
  quit 1
end
.endc
.end
