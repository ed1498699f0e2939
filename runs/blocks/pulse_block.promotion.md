# Promotion of pulse_block

Written by `degray block` in run blocks-22c from tests/cases/blocks/pulse_block/pulse_block.wires.

## 1 Port nets

The table gives, for each port net, the wire and via records whose sections all went to the SPEF (promoted), those that stayed in the core netlist (kept), and those split by the boundary node, with the promoted resistance and capacitance.

| port net | boundary node | promoted records | kept records | split records | promoted R (ohm) | promoted ground C (fF) | promoted coupling C (fF) |
|---|---|---|---|---|---:|---:|---:|
| P | P:8 | 37, 38, 39, 40 | 28, 29, 30, 31, 32, 33, 34, 35, 36 | none | 11.22 | 0.612 | 0.000 |
| Q | Q:4 | 43, 44, 45, 46 | none | none | 14.17 | 0.729 | 0.183 |
| X | X:6 | 49, 50, 51, 52, 53, 54 | none | none | 23.78 | 0.878 | 0.027 |

## 2 Coupling capacitance

The table sums the coupling capacitors by pair of nets and by where the cut sends them. A capacitor between a promoted and a kept section is written to ground at full value on both sides.

| net | other net | written as | C (fF) |
|---|---|---|---:|
| P | Q | ground on both sides | 0.150 |
| P | X | ground on both sides | 0.009 |
| P | sum0 | core coupling | 0.593 |
| P | sum2 | core coupling | 0.305 |
| Q | sum0 | ground on both sides | 0.032 |
| X | sum2 | ground on both sides | 0.018 |
| sum0 | sum2 | core coupling | 0.301 |

## 3 Read-back checks

The path check compares, for each physical port, the SPEF's resistance to the gray box's pin with the flat netlist's (limit 1 %).

| physical port | SPEF (ohm) | flat (ohm) |
|---|---:|---:|
| P | 11.215 | 11.215 |
| Q | 14.171 | 14.171 |
| X | 23.783 | 23.783 |

The checks ended as follows.

| check | rows | faults |
|---|---:|---:|
| ledger | 46 | 0 |
| charge | 5 | 0 |
| path | 3 | 0 |
