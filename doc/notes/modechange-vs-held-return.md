# Mode change: Vs is not held after a burst, and hs_en rises before it has settled

## Failure
The mode-change bench runs the logic's second burst at Vs code 27 with Vs counted as held, so the request waits
LP_WAIT (15 wclk at its floor) and the least time in STOP (16 wclk) separates the two bursts. The deck starts in
the first burst's trail with the HS operating point solved, and Vs is compared with its value there. The
transistor regulator does not hold Vs through STOP, and hs_en rises with Vs well below its value in HS:

| corner | Vs rise in STOP (mV) | lowest Vs after the request (mV) | Vs error at hs_en (mV) | request to Vs within 1 LSB (ns) | worst error from the sync word (mV) |
|---|---|---|---|---|---|
| tt | +228 | 28.7 | 36.9 | 111.5 | 11.0 |
| ss | +306 | 38.7 | 85.7 | 162.4 | 9.2 |
| ff | +190 | 22.7 | 10.4 | 101.9 | 12.5 |

hs_en rises 96 ns after the request and the sync word's wclk edge comes 249 ns after it, so Vs is settled before the
first sync bit at every corner but not when hs_en rises, except at ff. The worst error from the sync word on is the
ripple of the sync and payload bits, which hsentry does not see because it sends only HS-0. The model's assertion
that hs_en never rises before Vs has settled would fail on these transistors.

## Cause
At the edge that ends the trail, hs_en falls and the driver's 2 mA leaves Vs, while reg_ld stays low in STOP. The
pass device cannot sink, and the amplifier takes about 15 ns to shut it, so the pass current charges the 50 pF
decap by 0.19 to 0.31 V. Nothing discharges it in STOP. At the request reg_ld switches the 200 Ohm dummy on, and
with the amplifier wound up to hold the pass off, Vs falls far past its target before the loop turns the pass on
again. The sequencer counts Vs as held from the end of any burst at the present code, which these runs show is not
so on transistors.

## Fix
Not fixed here, because the sequencer and regulator lie outside the bench. Ways out, for the designers to weigh:

- Raise LP_WAIT. The slowest return (ss) needs 162 ns, about 26 wclk, which leaves LP_WAIT little below VS_WAIT.
- Keep the dummy on through STOP (KEEP_LOAD), at about 2 mA, so the load never leaves Vs.
- Stop counting Vs as held after a burst, so every request waits VS_WAIT with the dummy on from the request.
- Drain the pass current at the end of the trail, for example by holding reg_ld for a few wclk from the edge that
  drops hs_en and releasing it slowly, and check that Vs then stays within 1 LSB in STOP.

The bench prints vs_stop_mv, vs_hs_err_mv, vs_sync_err_mv and vs_settle_ns in every run, so any of these can be
checked on it.

Runs: `signoff sim` of bench modechange (benches/modechange.py) in a scratch configuration with the cells predrv,
slvs_drv, vsdac, vsamp, vspass and lpdrv, corners tt, ss and ff, schematic with wire-load estimates.
