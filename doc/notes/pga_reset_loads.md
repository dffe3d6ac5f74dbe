# Zoomed reset loop without its loads

The first version of the switched PGA loads (commit 6f49587) tied the bottom plates of the VG load and the OUT load to VSS with GAIN alone, so in the zoomed range they were off for the whole conversion, reset included. The loop bench's zoomed reset copy with the ADC gate open then crossed at 26.5 MHz with 42.5 deg of margin at ss, 1.6 V, -40 C with res and cap low (`make crossings` on commit 8042a04, doc/crossings.md as written then). At the locked corners it read 120 to 133 deg, so only the crossings showed it.

## Cause

In the reset the OTA is in unity feedback through the reset switch, and with the ADC gate open OUT carries only its wiring and C2. The loads are what hold that loop's crossing below the OTA's mirror and cascode poles (fc_light_load_margin.md), and the three switched C2 units parked on VREF at gain 48 are not enough at the fast, cold corner with small capacitors.

Within a conversion the reset is closed only while SAMPLE is high, so this state is met only in the few nanoseconds around cycle 0. It was still mended rather than dropped, because the bench judges each loop in every state that the controls allow.

## Fix

A kit OR gate (XOL in cistemp_pgasw) holds the loads on at gain 12 and while the reset is closed, at either gain. At gain 48 the plates are let go when the reset opens, with OUT near VREF, so OUTL never falls below VSS in the rest of the conversion, and the charge that MLV and MLO inject then is frozen before both ADC holds. A change from the wide to the zoomed range now happens with the plates tied, since GAIN moves at cycle 0 with the reset closed.

The zoomed reset copy with the ADC gate open then reads 110.8 deg at that crossing, and 121.5, 123.5 and 120.9 deg at tt, ss_cold and ff_hot (`signoff sim signoff/dev_cross.toml loops --corner ss_cold_plow,tt,ss_cold,ff_hot` on commit 54095cc, where the private configuration adds the crossing). The settle bench on the same commit reads 0.0273 C at ss_cold and 0.0045 C at tt, and gain 48 at ff, 1.6 V, 125 C with res and cap high reads 0.030 C.
