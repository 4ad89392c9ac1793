# VSSRF clamp: first drawing failed DRC

The first drawing of the VSSRF clamp passed LVS but failed DRC twice in each device:

- M2.b (Metal2 notch). The Metal2 risers that take the gates down to the VSS band started
  0.155 um beside a finger tab of the generator's lower gate strap. The strap is a bar with a
  tab round each Via1, so a riser placed by finger pitch alone leaves a notch.
- M1.e (wide-line spacing). The Metal1 of the body tap row was joined to the bottom of the
  generator's guard ring. The join made the ring's bottom line wide, and its edge then lay
  0.185 um from the lower gate strap, under the 0.22 um that wide lines need.

Each riser now covers two finger tabs, as in the rail clamp's gate risers, and the tap row
stays apart from the guard ring on Metal1. The guard ring reaches VSS through the substrate
and the tap row, and the tap row alone is counted on the body path.

The walker borrowed the rail clamp's strap check, which compared a clipped Metal3 edge with a
rounded Via2 edge and failed on 2.0300000000000002 against 2.03. The check now allows 1e-6 um.
