* These lines go inside the .control block of the quad and divquad benches, after a transient of 16 ns.
* They leave start, last, failed and supply for the deck's own lines that follow.

* MEASUREMENT WINDOW
* Ten periods of ph0 from 8 ns, after the tank amplitude, the divider's clock coupling and the converter bias have settled.
let start = 8n
let periods = 10
let failed = 0
meas tran supply avg v(vdd) from=1n to=2n > /dev/null
let half = supply / 2

* EDGES
let first = -1
let last = -1
let delay90 = 0
let delay180 = 0
let delay270 = 0
let high0 = 0
let high90 = 0
let high180 = 0
let high270 = 0
let next = start
let k = 0
while k < periods + 1
  let edge0 = -1
  meas tran edge0 when v(ph0)=$&half rise=1 from=$&next > /dev/null
  if edge0 < 0
    let failed = 1
    break
  end
  if k = 0
    let first = edge0
  end
  let last = edge0
  let next = edge0 + 10p
  if k < periods
    let fall0 = -1
    let edge90 = -1
    let fall90 = -1
    let edge180 = -1
    let fall180 = -1
    let edge270 = -1
    let fall270 = -1
    meas tran fall0 when v(ph0)=$&half fall=1 from=$&edge0 > /dev/null
    meas tran edge90 when v(ph90)=$&half rise=1 from=$&edge0 > /dev/null
    meas tran fall90 when v(ph90)=$&half fall=1 from=$&edge90 > /dev/null
    meas tran edge180 when v(ph180)=$&half rise=1 from=$&edge0 > /dev/null
    meas tran fall180 when v(ph180)=$&half fall=1 from=$&edge180 > /dev/null
    meas tran edge270 when v(ph270)=$&half rise=1 from=$&edge0 > /dev/null
    meas tran fall270 when v(ph270)=$&half fall=1 from=$&edge270 > /dev/null
    if fall0 < 0 | edge90 < 0 | fall90 < 0 | edge180 < 0 | fall180 < 0 | edge270 < 0 | fall270 < 0
      let failed = 1
      break
    end
    let delay90 = delay90 + edge90 - edge0
    let delay180 = delay180 + edge180 - edge0
    let delay270 = delay270 + edge270 - edge0
    let high0 = high0 + fall0 - edge0
    let high90 = high90 + fall90 - edge90
    let high180 = high180 + fall180 - edge180
    let high270 = high270 + fall270 - edge270
  end
  let k = k + 1
end

* FIGURES
* A failed edge leaves the figures unprinted, so the rows fail rather than read stale values.
if failed = 0
  let period = (last - first) / periods
  let scale = 360 / periods / period
  let offset90 = delay90 * scale - 90
  let offset180 = delay180 * scale - 180
  let offset270 = delay270 * scale - 270
  let error0 = abs(offset90 + offset180 + offset270) / 3
  let error90 = abs(offset90)
  let error180 = abs(offset180)
  let error270 = abs(offset270)
  let signed0 = -(offset90 + offset180 + offset270) / 3
  let duty0 = high0 / periods / period * 100
  let duty90 = high90 / periods / period * 100
  let duty180 = high180 / periods / period * 100
  let duty270 = high270 / periods / period * 100
  let frequency = 1e-9 / period
  echo "ph0_frequency_ghz = $&frequency"
  echo "phase_error_deg = $&error0"
  echo "phase_error_deg = $&error90"
  echo "phase_error_deg = $&error180"
  echo "phase_error_deg = $&error270"
  echo "phase_offset_deg = $&signed0"
  echo "phase_offset_deg = $&offset90"
  echo "phase_offset_deg = $&offset180"
  echo "phase_offset_deg = $&offset270"
  echo "duty_pct = $&duty0"
  echo "duty_pct = $&duty90"
  echo "duty_pct = $&duty180"
  echo "duty_pct = $&duty270"
else
  echo "an edge of a phase is missing in the window"
end
