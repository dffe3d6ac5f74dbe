# Gain-switch drive shorted to the C2 node

The first whole-channel run at tt held OUT at 1.775 V in every phase, so each reading came out near 1 mV.

The gain-switch drivers in cistemp_pgasw were named g12 and g48, and the switched C2 node was the port G12. SPICE names are not case sensitive, so the inverter output g12 and the capacitor node G12 were one net. In the wide range that inverter drove the node to VDD, and through the gain switch it pushed about 10 uA into OUT, more than the OTA's 12 uA sink could pull down.

The drive nets are now gain12_on and gain48_on. A one-off start-up deck of the OTA with the PGA switches (reset closed, ideal 2 uA bias), not kept, settles to OUT = VREF with them, and the whole channel reads 653.9 mV at tt.

The figures are from signoff sim runs of benches/function.sp at tt before and after the change.
