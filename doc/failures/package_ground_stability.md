# Shared VSS bond wire made the LNA conditionally stable

With the chip's VSS returned to the board through 0.5 nH and 0.1 ohm, and both ports on the
board's ground, the sparam bench at tt gave mu_min = 0.975 near 5.6 GHz on the schematic, after
M2's gate had already moved to its own node bypassed to the local VSS. The extracted core gave
0.933. At 5.6 GHz both ports are nearly lossless (|S11| = 0.965, |S22| = 0.95), so a small
reverse transmission is enough to pull mu under 1. The bond wire is common to the input loop
and to the output's return, and it raised |S12| there from 0.005 (ideal ground) to 0.07.

Putting the mixer replica on the board's ground in a scratch copy left mu_min at 0.975, so the
replica's own return is not the path. More supply decap, a damping resistor in series with the
decap or a lower tank resistance moved mu_min by less than 0.015. A resistor in series with the
cascode gate bypass reached 1.001 only at 100 ohm, where S11 fell to -10.8 dB. An RC snubber on
the drain cost 2 to 5 dB of gain.

The fix is a 50 ohm rsil in series with Cc, before the mixer gate. It loads port 2 near 5.6 GHz
and costs about 0.06 dB of gain, because the mixer gate is a high impedance. mu_min is 1.002 at
tt, slow and fast, set at 10 MHz.

Runs: `signoff sim signoff/gimclamp.toml sparam --corner tt`, before and after, and scratch
copies with 25, 50, 100 and 200 ohm (mu_min 1.002 for each, gain 13.99 to 13.76 dB with the
core split into single fingers).
