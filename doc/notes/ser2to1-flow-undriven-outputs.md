# ser2to1: outputs reported undriven after the drive-strength swap

**Seen.** `yosys flow/ser2to1.ys` stopped at `check -assert` with nine problems: "Wire ser2to1.\b [0..7] is used
but has no driver" and the same for wclk, right after `chtype -set sg13g2_dfrbpq_2` gave the output flops the
kit's _2 drive.

**Cause.** dfflibmap and abc read the Liberty only for mapping; they do not load the cells as modules. A cell type
set by chtype therefore had no port directions in the design, so check saw the flops' Q pins as loads, not drivers.

**Fix.** The script reads the kit's typical Liberty as black boxes first (`read_liberty -lib`), so every kit cell has
its pin directions; it also asserts that exactly nine _2 flops drive b and wclk (`select -assert-count 9`), so a
mapping that no longer matches the swap stops the flow instead of leaving the outputs at _1 drive.

**Related trap.** A Yosys script does not expand `$PDK_ROOT`; `make ser2to1` links the kit's Liberty into
build/ser2to1/ and the script reads it there.
