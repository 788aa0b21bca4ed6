* offset: ensmill's input-referred offset, out - inp, heavy range, load
* 20 kOhm // 100 pF. One value per run and figure: the tool draws the
* mismatch samples and takes |mean| + 3 sigma (the locked row: 40 samples;
* the project's rows: 300). Figures:
*   offset_mv       inp = 1.0 V, load returned to 0.9 V (the locked row)
*   offset_1v2_mv   inp = 1.2 V, load to 0.9 V (the pair's least headroom, F10)
*   off_IN_RET_mv   each of the six conditions, inp IN = 0v8, 1v0, 1v2 and
*                   the load returned RET = v09 (0.9 V) or gnd: the
*                   project's rows at 300 samples (offset300_*, design
*                   review S1) and on the locked row's 40 (offset40_*)
* Each sample keeps its mismatch through the six operating points: only the
* sources change between them.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

Vdd vdd 0 {vdd}
Vinp inp 0 1.0
XDUT vdd 0 inp out vdd 0 ensmill
RL out ret 20k
CL out ret 100p
Vret ret 0 0.9

.save v(out) v(inp) v(xdut.xamp.nbias)

.control
set num_threads=1
* an op in the bias's zero-current state (nbias 0.73 V at tt) is no
* measurement: it fails the rows (1000 mV), as in the startup bench.
* Each figure is its own vector (a measure's name is never reused).
* (the control language compares numbers, not words: the tags are set
* from the sources' values, and quoted: unquoted, set reads 0v8 as the
* number 0)
set sep = "_"
set mv = "_mv"
foreach rv 0.9 0
  alter vret dc=$rv
  let r = $rv
  set rtag = "gnd"
  if r > 0.5
    set rtag = "v09"
  end
  foreach vin 0.8 1.0 1.2
    alter vinp dc=$vin
    let x = $vin
    set tag = "1v0"
    if x < 0.9
      set tag = "0v8"
    end
    if x > 1.1
      set tag = "1v2"
    end
    op
    let ofs = (v(out) - v(inp)) * 1e3
    if v(xdut.xamp.nbias) < 0.4
      echo bias off in op at $vin V, return $rv V
      let ofs = 1e3
    end
    echo off_$tag$sep$rtag$mv = $&ofs
    if r > 0.5
      if abs(x - 1.0) < 0.01
        echo offset_mv = $&ofs
      end
      if x > 1.1
        echo offset_1v2_mv = $&ofs
      end
    end
  end
end
.endc
.end
