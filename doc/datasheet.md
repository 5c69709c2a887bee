# Dewbeam LNA datasheet

Dewbeam is a 12 to 14 GHz low-noise amplifier for one element of a duty-cycled phased-array receiver on IHP SG13G2. It is an npn13G2 cascode with inductive emitter degeneration, matched to 50 ohm at both ports and DC-blocked inside. The pair's bias comes from a replica-HBT mirror fed by a 9-bit sg13_hv current DAC through a 2.5 kohm rsil choke. At start-up the calibration logic trims the DAC until the pair's own collector current equals 100 times the reference current that you draw from the iref pin (5.0 mA for 50 uA). The code is kept while the amplifier is powered down, so it returns to its calibrated current within 100 ns of enable without searching again.

You supply 2.1 to 2.3 V on vcc, 1.08 to 1.32 V on vddl and a 50 MHz clock, and you connect the logic in `rtl/cal_logic.sv` to the analog part `dewbeam` in `cells/dewbeam.sp`. The three coils (Lb, Le and Lc) are lumped models with a Q of 10 at 13 GHz and are placed outside the drawn core.

## Ports

### Analog part (`dewbeam`)

| Port | Direction | Domain | Function |
|---|---|---|---|
| rfin | input | RF | 50 ohm input, DC-blocked inside |
| rfout | output | RF | 50 ohm output, DC-blocked inside |
| iref | input | vcc | Reference current, 50 uA drawn out of the pin while enabled. It sets the pair current to 100 times its value |
| en_a | input | vddl | Analog enable from the logic. Low opens the core's supply header and pulls both bases to ground |
| strobe | input | vddl | Comparator strobe, one clock wide |
| code0 to code8 | input | vddl | DAC code, code8 the most significant bit |
| cmp | output | vddl | Comparator result, high while the pair current is below 100 iref |
| en_ack | output | vddl | en_a returned once vcc has passed the detector's threshold (about 1.88 V) |
| vcc | supply | | 2.1 to 2.3 V |
| vddl | supply | | 1.08 to 1.32 V |
| gnd | supply | | Common ground |

### Calibration logic (`cal_logic`)

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock from the bench |
| rst_n | input | Reset, active low, asserted at once and released on the second clock edge. Hold it low until vddl is within its range |
| en | input | Enable. Low powers the analog part down and keeps the code |
| cal | input | A rising edge while enabled and idle starts a new search, counted from the third clock after en rises |
| cmp, en_ack | input | From the analog part |
| done | output | High once a search has ended on a code strictly inside 1 to 510 |
| err | output | High once a search has ended on 0 or 511 |
| code[8:0] | output | The DAC code in use |
| en_a, strobe | output | To the analog part |

| Parameter | Default | Function |
|---|---|---|
| W | 8 | Clocks waited after en_ack before the first decision |
| K | 5 | Clocks each trial code settles before its strobe |

### Registers

The logic holds its state in flip-flops behind the kit's clock gate (sg13g2_lgcp_1). The clock stops while en is low and the logic is idle, and starts again on a rising en without a clock edge.

| Register | Width | Reset | Function |
|---|---|---|---|
| code | 9 | 0 | Trial code during a search, then the kept code |
| done | 1 | 0 | Search ended inside the range |
| err | 1 | 0 | Search ended at an end of the range |
| state | 3 | IDLE | IDLE, ACK, HOLD, SETTLE, STROBE, READ, CONFIRM |
| pending | 1 | 1 | A search is due on the next enable (after reset, an abort or an err) |

## Calibration and wake-up

Bring both supplies up in either order with rst_n low, then release rst_n. The first high level on en starts a search:

1. The logic applies code 256 and raises en_a together, so the amplifier is never enabled on code 0.
2. It waits for en_ack, which stays low until vcc has passed about 1.88 V, and then for W clocks.
3. For each bit from the top it sets the bit, waits K clocks, strobes the comparator for one clock and reads it on the next. It keeps the bit while the pair current is below 100 iref.
4. Two clocks after the last read it raises done, or err at either end of the range. An err drops en_a, so the amplifier is never left on code 0 or 511.

The search takes 1.625 us from the release of rst_n at every corner (system bench). Once done is high, en drives en_a through gates alone. A low level on en powers the analog part down within a few nanoseconds and keeps the code, and the next rising en brings the pair current back within 5 % of its calibrated value in at most 60 ns.

A search is aborted and started again when en falls during it, however briefly, and when en_ack falls during it because vcc has dropped below the detector's threshold. A rising edge of cal while enabled and idle starts a fresh search. Note that the kept code is not corrected for temperature or supply drift, so pulse cal after the die temperature has moved since the last search. How far the temperature can move before the current leaves 5 % has not been measured yet.

The detector's threshold spreads down to about 1.81 V over mismatch, so a search that starts while vcc is still ramping slowly can run below the supply range. The DAC and its reference hold the current of a code within 2 % from 1.75 to 2.3 V, so a code found there still gives the calibrated current once vcc has reached its range.

## Performance

@@RESULTS@@

## Curves

@@CURVES@@

## Layout

The drawn core holds the ten pair units, the ten cascode units and the four replica units in one row with a dummy at each end, and the DAC is a 15 by 35 common-centroid array of unit sources in a ring of dummies. Both are clean in the kit's DRC and match their schematics in netgen LVS. Every other block is still a schematic.

![lna_core](lna_core_layout.png)

![dac](dac_layout.png)

## Verilog-A model

@@MODEL@@

## Limitations

@@LIMITATIONS@@
