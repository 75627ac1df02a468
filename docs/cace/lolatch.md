# lolatch

- Description: Dual-supply level-shifting D flip-flop (DFFA of Chao & Johnston) on IHP SG13G2
- PDK: ihp-sg13g2

## Authorship

- Designer: lolatch
- Company: lolatch project
- Created: 2026-12-16
- License: Apache-2.0
- Last modified: None

## Pins

- d_l
  + Display: data (VDDL domain)
  + Direction: input
  + Type: digital
- clk_l
  + Display: clock (VDDL domain), rising edge
  + Direction: input
  + Type: digital
- q
  + Display: output (VDD domain)
  + Direction: output
  + Type: digital
- vddl
  + Display: low supply 0.7-1.2 V
  + Direction: inout
  + Type: power
- vdd
  + Display: supply 1.2 V
  + Direction: inout
  + Type: power
- vss
  + Display: ground
  + Direction: inout
  + Type: ground

## Default Conditions

- vdd
  + Display: VDD
  + Unit: V
  + Typical: 1.2
- vddl
  + Display: VDDL
  + Unit: V
  + Typical: 0.7
- temperature
  + Display: Temperature
  + Unit: °C
  + Typical: 27
- corner
  + Display: Process corner
  + Typical: mos_tt
- freq
  + Display: clock
  + Unit: Hz
  + Typical: 500000000.0

## Symbol

![Symbol of lolatch](lolatch_symbol.svg)

## Schematic

![Schematic of lolatch](lolatch_schematic.svg)
