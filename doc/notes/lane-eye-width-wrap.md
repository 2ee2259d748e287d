# Lane bench: eye width read 0.60 UI on an open eye

Seen: the behavioural lane (`signoff sim` of the lane bench with `--behav`, tt) printed eye_ui = 0.60 while its
eye plot showed crossings only about 25 ps wide.

Cause: the bench swept the sampling phase over 0..400 ps from a fixed start and compared every phase with the
same bit indices. Past the data crossing the samples belong to the next bit, so the open span was cut at the
crossing nearest the window's end, not at the eye's own edges.

Fix: benches/lane.py first finds the phase of largest mean |v|, then sweeps from 0.75 UI before it to 0.75 UI after
it against the same bits; past either crossing the samples meet the neighbour bits and fail, which bounds the open
span at the eye's real edges. Same run afterwards: eye_ui = 0.945 (5 ps steps) and 0.92 (10 ps steps).
