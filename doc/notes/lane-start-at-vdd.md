# Lane bench: Vs started at VDD instead of its target

Seen: the first whole-transistor lane run (`signoff sim signoff/crislane.toml lane --corner tt`, with a regulator
still being designed) read vs_mean 242 mV and vs_ripple 397 mV: the operating point put Vs at 1.2 V and the first
55 ns were spent discharging the 50 pF decap through the driver, so the far-end eye read 21 mV while the bits
were still error-free.

Cause: the operating point of the whole lane has more than one solution for the regulator loop (pass device fully
on with the amplifier saturated); nothing guided ngspice to the regulated one, and the bench is meant to start with
Vs at its target (design review R9).

Fix: the lane deck sets `.nodeset v(xl.vs)` to the code's target (398.4 mV for code 27), so the operating point
starts in the regulated state; the bench prints vs_mean_mv and vs_ripple_mv so that a start away from the target
shows in every run. The regulator's own start from 0 V and from VDD is the vsstep bench's business.
