# Model gain 0.73 dB above the transistors after the LNA's retune

Once the bias block clamped the cascode gate, the model bench read 16.45 dB at tt against
15.71 dB on the transistors (0.73 dB, limit 0.5 dB), and 0.92 dB at fast. The same bench had
agreed within 0.001 dB on the LNA before the retune.

Runs in copies of the model bench's decks at tt showed that the ground damping, the VSSRF
clamp, M1's gate access, the core's body on VSSRF and the cascode bypass on VSSRF each moved
model and transistors alike, within 0.03 dB. Fitting the core with its cascode gate at VDD
brought the error to 0.11 dB although the front end's cascode gate sits at 1.08 V, which
pointed at the model's own cascode node: it had only rcas from VDD, so it idled at VDD while
the core's terms were fitted at 1.08 V.

Fix: the core's block run takes its cascode gate from rcas and the bias block's clamp, as in
the LNA, and reads the clamp's current and slope there. The model carries the clamp as that
current and slope about the fitted cascode voltage, so its cascode node idles where the
transistors' does. The error is 0.060, 0.079 and 0.037 dB at tt, slow and fast
(`signoff sim signoff/gimclamp.toml model --corner tt`, and the same at slow and fast).
