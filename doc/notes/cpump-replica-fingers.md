# Charge pump replica scaling

## Design

The up source is a PMOS whose gate (vbp) is set by a matching loop. A replica branch, built from a copy of the up source, the down bank and always-on switches, is held at the output voltage by an amplifier that drives vbp. The up current then equals the down current at whatever voltage out sits, which a plain mirror cannot do because an lv NMOS at L = 1 um carries about 17% more current at 0.85 V of drain voltage than at 0.25 V.

## Failure: 12% static mismatch

The first replica was a quarter of the main branch, drawn with 0.825 um fingers against 3.3 um fingers in the main down bank. In a DC check of the pump alone at tt (schematic, code 3), the matching loop settled with the replica node within 8 mV of out, yet the main up current was 165 to 180 uA against 187 to 204 uA down, a 12% mismatch. The narrow replica fingers carry a different current density from the wide main fingers at the same gate voltage.

The fix gives every finger of the down bank, its replica and the bias diode the same width (1.65 um, 10 uA) and makes the replica half of the main branch by finger count. The same DC check then gave a mismatch of 0.3% at tt, 2.8% at ss_hot and 1.1% at ff_cold, the ss_hot figure at out = 0.85 V where the matching amplifier runs short of range.
