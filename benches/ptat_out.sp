* ptat_out: the PTAT's output current into IBIAS held at VDD - VSG, for the mirror diode's VSG range
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vout ibias 0 {vdd}
Xbias vdd 0 en ibias ready ptat_bias

.control
foreach vsg {levels}
  let level = {vdd} - $vsg
  alter vout dc = $&level
  op
  let sink_ua = -i(vout) * 1e6
  echo "sink $vsg $&sink_ua"
end
quit
.endc
.end
