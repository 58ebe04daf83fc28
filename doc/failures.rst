Design failures
===============

Each entry is a failure met while the blocks were designed and the loop was closed, with its cause and the fix
that went into the design or the benches. The block notes in doc/blocks/ carry the failures met inside one block.

Closing the loop
----------------

Behavioural ring had no operating point
   The behavioural ring integrates its frequency on a 1 F capacitor, which had no DC path, so the operating point
   was singular. The integrator now starts at time zero, and 1 TΩ ties the node to ground.

Detector state undefined at the operating point
   With both the detector and the pump on transistors, the operating point failed: the detector's dynamic
   flip-flops and reset loop have no unique DC state. Every loop deck now sets up, dn, upb and dnb with .ic, so
   the detector starts reset.

Ring kick broke the whole-loop operating point
   An .ic kick on o1p and o1n works in the ring bench but stopped the operating point of the whole loop. The loop
   decks start the ring from its parked state instead: ring_en rises at 0.2 ns, so the start is the same in every
   run.

Silent end of a run
   With a maximum step of 3 ps or more, ngspice stopped the whole-loop transient early with exit code 0 and no
   message (seen at 3, 5 and 10 ps). The loop decks keep the maximum step at 2 ps for transistor runs, and every
   loop measurement fails unless the waveform reaches its stop time.

Closed loop too slow for one run
   The whole loop on transistors (about 1,080 devices) runs at about 25 s of CPU for each ns simulated with KLU
   and a 2 ps step. Settling from the release phase error (about 0.5 ns) takes over 300 ns, which is more than
   two hours. The loop bench uses the two runs that the specification allows: a settling run with the oscillator
   and divider fitted at the corner, and ten reference cycles on transistors started in lock.

Pump enabled before the detector's first edges
   In the first transistor hold run the pump was enabled from time zero. The detector came out of its operating
   point with dn asserted, so the pump pulled vctrl down by 0.16 V before the first reference edge and the run
   started 0.5 GHz off lock. The pump is now enabled 0.5 ns after the first divided edge, once the detector has
   seen a pair of edges, as the sequencer's CLOSE state does.

Preset off by the ring bench's start-up
   The ring bench times the ring 0.4 ns after its kick, while the ring settles over about 4 ns, so it reads about
   0.5 % high. Started from that preset, the transistor hold run drifted 22 ps a cycle. The loop bench now times
   the divider clock in its own start run, shifts the fitted curve to it and moves the preset to match.

Correction hidden by ripple and offset
   The transistor hold run judged its correction by vctrl, which carries the pump's ripple through the zero
   resistor, and started only 8.5 ps from lock, close to the loop's static offset of about −5 ps. The run then
   read as no correction. The wave now carries the filter capacitor's voltage, and the run starts 60 ps from lock.
