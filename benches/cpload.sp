cpload: the load that cp_core and cp_dum_cap put on DUM in each state of the pump, at 20 MHz
* DUM is held at VCTRL by a source that also drives it with 1 V of AC, so the source's current
* gives DUM's admittance, read as a capacitance at 20 MHz, the UGF row's frequency and near the
* replica buffer's crossover. cp_core steers each pump current to VCTRL while its input is high and
* to DUM while it is low, and DUM carries the drains of the switches on it and, through each switch
* that is on, the cascode's drain behind it. The states: UP and DN low (both cascodes on DUM), UP
* alone high, DN alone high (the UP cascode on DUM, while the buffer sinks the UP current) and both
* high (no cascode on DUM). With DN alone high it also prints the current that DUM then takes, the
* UP current that the buffer sinks. The sizing of cp_opamp runs this deck on the schematic
* (build/sizing/cp_opamp_load) and takes its load and that current from it.

.param ipump=20u
.csparam vdd_level={vdd}
.csparam frequency=20e6

VDDP vddp 0 dc {vdd}
VCTRL vctrl 0 dc {vctrl}
IREF vddp iref dc {ipump}
VUP up 0 dc 0
VDN dn 0 dc 0
XPUMP iref up dn vctrl dum vddp 0 cp_core
XDUM dum 0 cp_dum_cap
VDUM dum 0 dc {vctrl} ac 1

.control
set num_threads=1
foreach code 0 1 2 3
  let code = $code
  let up_level = ((code eq 1) | (code eq 3)) * vdd_level
  let dn_level = (code ge 2) * vdd_level
  if code eq 0
    set state = low
  end
  if code eq 1
    set state = up
  end
  if code eq 2
    set state = dn
  end
  if code eq 3
    set state = both
  end
  alter @VUP[dc] = $&up_level
  alter @VDN[dc] = $&dn_level
  * with DN alone high the UP current enters DUM, and the source takes what the buffer would sink
  if code eq 2
    op
    let sink_ua = i(vdum) * 1e6
    echo "sink_ua = $&sink_ua"
  end
  ac lin 1 $&frequency $&frequency
  * the source's current flows out of DUM through it, so the load draws -i(vdum)
  let load_ff = -imag(i(vdum)) / (2 * pi * frequency) * 1e15
  echo "load_{$state}_ff = $&load_ff"
end
.endc
.end
