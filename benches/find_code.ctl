* Code search: the band and code whose cutoff is nearest to $target (Hz), with
* the ADC switch closed. The low band (band 1) is taken wherever the target
* lies at or below its top, the cutoff at band 1 and code 127, and band 0
* above that. The deck sets the variables target and adc_asked (the switch
* that it wants afterwards); the search leaves found_band, found_code and
* found_f0, and the circuit reset at that setting. Results live in variables,
* because every ac run opens a new plot and the vectors of the old one go out
* of scope. Each ac run starts with no plot but const, so a run that fails
* leaves no vector behind; the search then stops the deck rather than go on
* from the figure of the step before.
* After the first step the search sets band and code with alter on the
* sources of lpf_tb.inc (VBAND, VB0 to VB6), because a reset re-reads the
* whole netlist, which took about as long as the operating point itself. The
* last step resets the circuit at the setting found, with the parameters.
.control
alterparam adc_sw = 1

* top of the low band
alterparam band = 1
alterparam code = 127
reset
optran 1 1 1 0 0 0
destroy all
ac dec 25 50k 30Meg
if length(v(outp)) > 0
  let search_h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let search_level = search_h[0] - 3
  meas ac search_f0 when search_h=$&search_level fall=1
end
if length(search_f0) > 0
else
  echo "error: the ac analysis or its cutoff failed at the top of the low band, so the deck stops"
  quit 1
end
set search_lo = 0
set search_hi = 127
set search_f_lo = -1
set search_f_hi = -1
if search_f0 < $target
  set found_band = 0
else
  set found_band = 1
  set search_f_hi = "$&search_f0"
end
alterparam band = $found_band
let search_vdd = @vdd[dc]
set search_vdd = "$&search_vdd"
let search_band_level = $search_vdd * $found_band
alter @vband[dc] = search_band_level

while $search_hi - $search_lo > 1
  let search_mid = floor(($search_lo + $search_hi) / 2)
  set search_mid = "$&search_mid"
  foreach search_bit 0 1 2 3 4 5 6
    let search_bit_level = $search_vdd * (floor($search_mid / 2^$search_bit) - 2 * floor($search_mid / 2^($search_bit + 1)))
    alter @vb{$search_bit}[dc] = search_bit_level
  end
  destroy all
  ac dec 25 50k 30Meg
  if length(v(outp)) > 0
    let search_h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let search_level = search_h[0] - 3
    meas ac search_f0 when search_h=$&search_level fall=1
  end
  if length(search_f0) > 0
  else
    echo "error: the ac analysis or its cutoff failed in the code search, so the deck stops"
    quit 1
  end
  if search_f0 < $target
    set search_lo = $search_mid
    set search_f_lo = "$&search_f0"
  else
    set search_hi = $search_mid
    set search_f_hi = "$&search_f0"
  end
end

* ends of the range, where the search never measured them
if $search_f_lo < 0
  foreach search_bit 0 1 2 3 4 5 6
    let search_bit_level = $search_vdd * (floor($search_lo / 2^$search_bit) - 2 * floor($search_lo / 2^($search_bit + 1)))
    alter @vb{$search_bit}[dc] = search_bit_level
  end
  destroy all
  ac dec 25 50k 30Meg
  if length(v(outp)) > 0
    let search_h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let search_level = search_h[0] - 3
    meas ac search_f0 when search_h=$&search_level fall=1
  end
  if length(search_f0) > 0
  else
    echo "error: the ac analysis or its cutoff failed in the code search, so the deck stops"
    quit 1
  end
  set search_f_lo = "$&search_f0"
end
if $search_f_hi < 0
  foreach search_bit 0 1 2 3 4 5 6
    let search_bit_level = $search_vdd * (floor($search_hi / 2^$search_bit) - 2 * floor($search_hi / 2^($search_bit + 1)))
    alter @vb{$search_bit}[dc] = search_bit_level
  end
  destroy all
  ac dec 25 50k 30Meg
  if length(v(outp)) > 0
    let search_h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let search_level = search_h[0] - 3
    meas ac search_f0 when search_h=$&search_level fall=1
  end
  if length(search_f0) > 0
  else
    echo "error: the ac analysis or its cutoff failed in the code search, so the deck stops"
    quit 1
  end
  set search_f_hi = "$&search_f0"
end

* nearer on a log scale; a tie goes to the lower code
let search_above = abs(ln($search_f_hi / $target))
let search_below = abs(ln($target / $search_f_lo))
if search_above < search_below
  set found_code = $search_hi
  set found_f0 = $search_f_hi
else
  set found_code = $search_lo
  set found_f0 = $search_f_lo
end
alterparam adc_sw = $adc_asked
alterparam band = $found_band
alterparam code = $found_code
reset
optran 1 1 1 0 0 0
.endc
