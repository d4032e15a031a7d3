# BDA route report

## 1. Routes

Every route of the case is listed in the following table.

| route | ohm |
|-------|-----|
| a_p   | 1.0 |

## 2. Budgets

Every budget of the case holds.
