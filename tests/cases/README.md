# Measurement test cases

Each raw file here is ngspice output, written by the deck of the same name
when `make cases` runs `ngspice -b` in this folder. The decks use ideal
sources, resistors and capacitors only, one thread and a fixed maximum step,
so the figures that javboost/measure.py reads from them can be worked out by
hand. tests/test_cases.py holds the expected values and their tolerances.

| raw file | generator | format | what it holds |
| --- | --- | --- | --- |
| rc_cross.raw | rc_cross.sp | binary | an RC charge (tau 1 us) to 10 V that crosses 6.3 V 0.99425 us after EN rises |
| sawtooth.raw | sawtooth.sp | binary | a 6.4 V to 6.6 V triangle of 400 ns, a 4-pulse GCLK burst every 400 ns and a 200 uA supply resistor |
| supply.raw | supply.sp | ascii | 1 uA steady plus 1 uA for half of every 25 ns period, 1.5 uA on average |
| bursts.raw | bursts.sp | binary | a gated 40 MHz clock with seven burst starts at known times |

A raw file carries the date of its run in its header, so a regenerated file
differs from the committed one even when its data do not.

model_ss.json is not ngspice output: it is the block results that the model
bench (javboost/model.py bench) wrote at ss, from which tests/test_model.py
reruns the model where its ramp stays below 6.3 V.
