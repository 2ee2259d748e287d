# Mode-change bench: the receiver's termination shortened the LP-00 edge

## Failure
The first mode-change deck switched the far-end 100 Ohm on about 3.5 ns after both lines were below 550 mV
(LP-00 seen). At tt the far-end fall of rxm into LP-00 read 13.3 ns (10-90 %), against 20.2 ns for the fall of rxp
into LP-01 and 17.8 to 19.4 ns for the rises after the trail. A limit of 15 ns on the LP edges would have failed on
the bench's receiver rather than on the LP driver.

## Cause
rxm crosses 550 mV about 6 ns into its 10-90 % fall, while rxp is already at 0 V. The termination then ties rxm to
rxp through 100 Ohm, far below the LP driver's 445 Ohm, so rxm dropped from 0.52 V to 0.13 V within 4 ns and rxp
was lifted to 0.11 V. The edge measured the receiver, not the driver.

## Fix
The bench receiver now turns its termination on 22 ns after LP-00 is seen, which is inside the 35 ns + 4 UI that a
D-PHY receiver may take. The LP-00 edge has reached 90 % by then, and the termination is on before HS-0 reaches
the far end (term_lead_ns, 14.8 ns at tt, 14.2 ns at ss and 15.3 ns at ff). It still turns off about 1 ns after
both lines pass 880 mV at the end of a burst. With the delay, rxm's fall read 20.3 ns at tt and 23.1 ns at ss.

Runs: `signoff sim` of bench modechange (benches/modechange.py) in a scratch configuration with the cells predrv,
slvs_drv, vsdac, vsamp, vspass and lpdrv, corners tt, ss and ff, schematic with wire-load estimates.
