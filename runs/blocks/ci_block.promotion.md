# Promotion of ci_block

Written by `degray block` in run blocks-22c from tests/cases/blocks/ci_block/ci_block.wires.

## 1 Port nets

The table gives, for each port net, the wire and via records whose sections all went to the SPEF (promoted), those that stayed in the core netlist (kept), and those split by the boundary node, with the promoted resistance and capacitance.

| port net | boundary node | promoted records | kept records | split records | promoted R (ohm) | promoted ground C (fF) | promoted coupling C (fF) |
|---|---|---|---|---|---:|---:|---:|
| A | A:39 | 63, 64, 65, 66 | none | none | 335.94 | 26.713 | 3.875 |
| B | B:4 | 69, 70, 71, 72 | none | none | 16.77 | 0.419 | 0.985 |
| CI | CI:6 | 75, 76, 77, 78, 79, 80 | none | none | 25.77 | 0.770 | 0.511 |
| D | D:32 | 56, 57, 58, 59, 60 | none | none | 259.83 | 12.622 | 16.531 |
| S | S:12 | 99, 100, 101, 102, 103, 104 | none | none | 87.55 | 6.116 | 0.756 |
| OE_B | OE_B:7 | 91, 92, 93, 94, 95, 96 | none | none | 36.81 | 1.167 | 0.865 |
| Z | Z:41 | 48, 49, 50, 51, 52, 53 | none | none | 346.13 | 20.022 | 16.631 |
| CO | CO:6 | 83, 84, 85, 86, 87, 88 | none | none | 26.45 | 0.926 | 0.331 |

## 2 Coupling capacitance

The table sums the coupling capacitors by pair of nets and by where the cut sends them. A capacitor between a promoted and a kept section is written to ground at full value on both sides.

| net | other net | written as | C (fF) |
|---|---|---|---:|
| A | B | SPEF coupling | 0.407 |
| A | CI | SPEF coupling | 0.004 |
| A | CO | SPEF coupling | 0.170 |
| A | selected | ground on both sides | 3.292 |
| A | sum | ground on both sides | 0.003 |
| B | CI | SPEF coupling | 0.443 |
| B | CO | SPEF coupling | 0.130 |
| B | sum | ground on both sides | 0.005 |
| CI | CO | SPEF coupling | 0.001 |
| CI | sum | ground on both sides | 0.063 |
| CO | sum | ground on both sides | 0.030 |
| D | Z | SPEF coupling | 16.499 |
| D | parity | ground on both sides | 0.005 |
| D | sum | ground on both sides | 0.027 |
| OE_B | S | SPEF coupling | 0.738 |
| OE_B | Z | SPEF coupling | 0.121 |
| OE_B | data | ground on both sides | 0.007 |
| S | Z | SPEF coupling | 0.003 |
| S | product | ground on both sides | 0.011 |
| S | selected | ground on both sides | 0.004 |
| Z | data | ground on both sides | 0.005 |
| Z | selected | ground on both sides | 0.004 |
| data | selected | core coupling | 0.024 |
| parity | product | core coupling | 0.144 |
| parity | selected | core coupling | 0.005 |
| parity | sum | core coupling | 0.018 |
| product | selected | core coupling | 0.032 |

## 3 Read-back checks

The path check compares, for each physical port, the SPEF's resistance to the gray box's pin with the flat netlist's (limit 1 %).

| physical port | SPEF (ohm) | flat (ohm) |
|---|---:|---:|
| A_E | 241.263 | 241.263 |
| A_W | 109.183 | 109.183 |
| B | 16.770 | 16.770 |
| CI | 25.766 | 25.766 |
| CO | 26.454 | 26.454 |
| D | 259.826 | 259.826 |
| OE_B | 36.809 | 36.809 |
| S | 87.555 | 87.555 |
| Z_E | 332.636 | 332.636 |
| Z_W | 38.206 | 38.206 |

The checks ended as follows.

| check | rows | faults |
|---|---:|---:|
| ledger | 211 | 0 |
| charge | 13 | 0 |
| path | 10 | 0 |
