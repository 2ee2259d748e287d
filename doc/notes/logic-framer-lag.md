# Framer one word behind the sequencer

The first bench run counted 25 zero words with hs_en high before the sync word, against the 24 set, and the core
data burst reached the far end shifted by one word (`python3 benches/logic.py`, case main, logic model).

Cause. The sequencer registered the frame kind from its next state, and the framer registered its word from that
registered kind. The word therefore changed one wclk after the state, while TxReadyHS and hs_en changed with the
state. The core's word was taken one edge after the one at which it was accepted.

Fix. The framer is given the frame kind of the next state combinationally, so the word register changes on the same
edge as the state, hs_en and TxReadyHS. The bench now finds exactly 24 zero words and every core word in place.
