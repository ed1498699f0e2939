# Promotion of large_block

Written by `degray block` in run blocks-1 from tests/cases/blocks/large_block/large_block.wires.

## 1 Port nets

The table gives, for each port net, the wire and via records whose sections all went to the SPEF (promoted), those that stayed in the core netlist (kept), and those split by the boundary node, with the promoted resistance and capacitance.

| port net | boundary node | promoted records | kept records | split records | promoted R (ohm) | promoted ground C (fF) | promoted coupling C (fF) |
|---|---|---|---|---|---:|---:|---:|
| P | P:8 | 77, 81, 82, 83 | 70, 71, 72, 73, 74, 75, 76, 78, 79, 80 | none | 86.64 | 7.112 | 0.003 |
| Q | Q:2 | 100, 101 | none | none | 13.15 | 0.347 | 0.397 |
| R | R:2 | 124, 125 | none | none | 13.15 | 0.648 | 0.095 |
| CI | CI:5 | 104, 105, 106, 107 | none | none | 23.26 | 0.488 | 0.338 |
| T | T:2 | 110, 111 | none | none | 12.85 | 0.352 | 0.496 |
| U | U:2 | 114, 115 | none | none | 13.15 | 0.310 | 0.556 |
| V | V:5 | 128, 129, 130, 131 | none | none | 23.50 | 0.824 | 0.045 |
| W | W:5 | 134, 135, 136, 137 | none | none | 23.51 | 0.817 | 0.080 |
| M0 | M0:5 | 140, 141, 142, 143 | none | none | 23.54 | 0.859 | 0.016 |
| OE_B | OE_B:4 | 146, 147, 148, 149 | none | none | 22.26 | 0.598 | 0.137 |
| CO | CO:13 | 86, 87, 88, 89, 90, 91, 92, 93, 94, 95, 96, 97 | none | none | 62.30 | 1.698 | 0.829 |
| S1 | S1:5 | 118, 119, 120, 121 | none | none | 23.68 | 0.721 | 0.137 |
| Z | Z:5 | 152, 153, 154, 155 | none | none | 23.42 | 0.699 | 0.137 |

## 2 Coupling capacitance

The table sums the coupling capacitors by pair of nets and by where the cut sends them. A capacitor between a promoted and a kept section is written to ground at full value on both sides.

| net | other net | written as | C (fF) |
|---|---|---|---:|
| CI | CO | SPEF coupling | 0.001 |
| CI | P | ground on both sides | 0.011 |
| CI | Q | SPEF coupling | 0.247 |
| CI | T | SPEF coupling | 0.071 |
| CI | U | SPEF coupling | 0.002 |
| CI | sum0 | ground on both sides | 0.007 |
| CO | P | ground on both sides | 0.051 |
| CO | Q | SPEF coupling | 0.135 |
| CO | R | SPEF coupling | 0.080 |
| CO | S1 | SPEF coupling | 0.003 |
| CO | carry1 | ground on both sides | 0.071 |
| CO | sum0 | ground on both sides | 0.438 |
| CO | sum2 | ground on both sides | 0.050 |
| M0 | data | ground on both sides | 0.001 |
| M0 | parity | ground on both sides | 0.011 |
| M0 | selected | ground on both sides | 0.004 |
| OE_B | Z | SPEF coupling | 0.129 |
| OE_B | data | ground on both sides | 0.008 |
| P | Q | ground on both sides | 0.015 |
| P | V | ground on both sides | 0.001 |
| P | carry1 | core coupling | 0.909 |
| P | carry1 | ground on both sides | 0.003 |
| P | carry2 | core coupling | 0.236 |
| P | parity | core coupling | 0.008 |
| P | sum0 | core coupling | 0.595 |
| P | sum2 | core coupling | 0.186 |
| R | sum0 | ground on both sides | 0.015 |
| S1 | U | SPEF coupling | 0.129 |
| S1 | carry1 | ground on both sides | 0.005 |
| T | U | SPEF coupling | 0.425 |
| V | not_carry2 | ground on both sides | 0.020 |
| V | parity | ground on both sides | 0.018 |
| V | sum2 | ground on both sides | 0.006 |
| W | carry1 | ground on both sides | 0.017 |
| W | carry2 | ground on both sides | 0.000 |
| W | not_carry2 | ground on both sides | 0.060 |
| W | parity | ground on both sides | 0.000 |
| W | product | ground on both sides | 0.003 |
| Z | data | ground on both sides | 0.005 |
| Z | selected | ground on both sides | 0.003 |
| carry1 | carry2 | core coupling | 0.290 |
| carry1 | not_carry2 | core coupling | 0.036 |
| carry1 | parity | core coupling | 0.352 |
| carry1 | selected | core coupling | 0.005 |
| carry1 | sum0 | core coupling | 0.214 |
| carry2 | not_carry2 | core coupling | 0.142 |
| carry2 | parity | core coupling | 0.205 |
| carry2 | sum0 | core coupling | 0.044 |
| carry2 | sum2 | core coupling | 0.255 |
| data | product | core coupling | 0.019 |
| data | selected | core coupling | 0.394 |
| not_carry2 | parity | core coupling | 0.215 |
| not_carry2 | product | core coupling | 0.108 |
| parity | product | core coupling | 0.226 |
| parity | selected | core coupling | 0.525 |
| parity | sum2 | core coupling | 0.013 |
| product | selected | core coupling | 0.607 |
| sum0 | sum2 | core coupling | 0.301 |

## 3 Read-back checks

The path check compares, for each physical port, the SPEF's resistance to the gray box's pin with the flat netlist's (limit 1 %).

| physical port | SPEF (ohm) | flat (ohm) |
|---|---:|---:|
| CI | 23.255 | 23.255 |
| CO | 23.675 | 23.675 |
| M0 | 23.541 | 23.541 |
| OE_B | 22.255 | 22.255 |
| P_E | 29.322 | 29.321 |
| P_W | 63.607 | 63.607 |
| Q | 13.152 | 13.152 |
| R | 13.152 | 13.152 |
| S1 | 23.675 | 23.675 |
| T | 12.848 | 12.848 |
| U | 13.152 | 13.152 |
| V | 23.496 | 23.496 |
| W | 23.510 | 23.510 |
| Z | 23.421 | 23.421 |

The checks ended as follows.

| check | rows | faults |
|---|---:|---:|
| ledger | 186 | 0 |
| charge | 22 | 0 |
| path | 14 | 0 |
