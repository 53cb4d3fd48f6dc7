# Input pair drains in the squarer

## Symptom

In the first drawing the input pair was one row of six fingers (dummy A B B A dummy). The extraction gave pre_n 12.2 fF of wiring against 9.3 fF on pre_p, and the transistor list showed two dummies on pre_n and none on pre_p.

## Cause

In a single diffusion ABBA has to put A's drains on the two end columns and B's drain on the middle one, because the columns shared between A and B must be the tail. Each end dummy then shares a column with A's drain and is shorted to it, so pre_n carried three columns and two dummy gates more than pre_p.

## Fix

The pair is now two mirrored islands of four fingers, dummy A B dummy and dummy B A dummy, with the A fingers outermost and the B fingers innermost as before. Each drain has one inner column and one dummy in each island. gate_p leaves on a metal2 bar over the A pads, and gate_n on an li bar under the row. The wiring is now 12.8 fF and 11.7 fF, and the duty at tt did not move (51.88 % before and after), so the asymmetry had not been the cause of the duty shift described in squarer-layout-drop-coupling.md.
