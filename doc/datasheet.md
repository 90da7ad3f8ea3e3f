# rudbioamp datasheet

rudbioamp is a capacitively coupled biopotential amplifier for ECG and EEG electrodes, in sky130A 1.8 V devices. Each electrode drives a 20 pF input capacitor and a two-stage Miller OTA closes the loop through 1 pF, so the mid-band gain is 20 (26.0 dB). Pseudo-resistors across the feedback capacitors set the high-pass corner below 0.2 Hz. OUT sits at the system's common mode VCM and drives an ADC's sampling capacitor. The measured figures are in the results table of the README, each with the run that made it.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | electrodes, AC-coupled, DC offset up to 300 mV either way |
| VCM | input | 0.8 V common mode from the system, benches use a 10 kohm source |
| OUT | output | VCM + 20 (INP - INN), 0.4 to 1.2 V, 1 to 4 pF load |
| TSTEP | input | tester's step, at VCM, then VCM + 100 mV |
| EN | input | 1 enables the bias and the OTA |
| MODE | input | 0 normal, 1 test |
| CLK | input | control clock, 1 MHz within 10% whenever settle can run |
| RST_N | input | active-low asynchronous reset of the control logic |

CLK must stay at 1 MHz within 10% while a settle pulse can run, because the pulse is a fixed count of 24 cycles and the startup figure depends on it. The control logic is also timed at 20 MHz, which covers faster clocks used elsewhere on the chip, but the settle timing is specified at 1 MHz only.

## Operation

After power-up, EN rising and every MODE change, a settle pulse holds the summing nodes and OUT at VCM for 24 clock cycles. The summing nodes are released one cycle before OUT. While OUT is held, the gate of the second-stage transistor is held at a replica of the bias reference's branch, so the second stage sinks its own pull-up current, the hold carries under 1 uA, and OUT restarts from its operating point when the hold opens. While EN is low the settle pulse is held on, and the count starts when EN rises again. EN reaches the bias reference directly, so the bias starts without a clock.

| Output of the control logic | Reset | Normal | Test |
|---|---|---|---|
| park (INP, INN to VCM) | off | off | on |
| inject (Ct to TSTEP) | off | off | on |
| hold (Ct to VCM) | on | on | off |
| settle (summing nodes to VCM) | off | pulse | pulse |
| settle_out (OUT to VCM, M6's gate on the replica) | off | pulse, one cycle longer | pulse, one cycle longer |

Each pin change takes effect three clock cycles later, after its two-stage synchroniser. inject and hold are never on in the same cycle. Entering test mode, hold opens with the start of settle and park and inject close one cycle later. Leaving test mode, park and inject open first and hold closes one cycle later.

Power-up must release RST_N only after VDD and VCM are final, with CLK running. The settle pulse after reset release then covers the bias start-up at every corner.

Note that settle stores whatever the electrodes carry when it opens, and the OTA's offset with a gain of 26. With a live input or a large offset, OUT's baseline is off until the pseudo-resistors recover it, which takes seconds to minutes. This is an open item of the first cut.

## Tester procedure

1. Apply VDD and VCM, with EN = 1 and CLK running at 1 MHz.
2. Release RST_N once VDD and VCM are final.
3. Hold INP and INN at VCM or leave them open. Set MODE = 1 with TSTEP at VCM.
4. Wait 60 us. The settle pulse and OUT's hold end about 30 us after the mode change, and OUT's excursion after the hold opens stays within the project row settle_kick (20 mV) and is gone well before 60 us: the step bench steps TSTEP 58 us after RST_N is released with MODE at 1, and its two edges agree within 0.2 mV at every corner (row step_edges).
5. Step TSTEP by +100 mV and read OUT 20 us later.

The expected step at OUT is -200 mV. OUT must be read through the chip's own ADC, or any path that loads OUT with at most 4 pF. A tester channel on a pad (20 pF or more) slows the output stage and makes it ring, so OUT must never be sampled from a pad directly.

## Layout

![The drawn core](plots/core_layout.png)

The core (bias reference, OTA with R_C and Cc, and the 7 x 7 common-centroid capacitor array) is drawn by layout/core.py and measures 86,467 um² (signoff/core.toml, CI run named in the README). The pseudo-resistors, switches and control logic are not drawn yet.
