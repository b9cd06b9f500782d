# pseudo_r, attempt 2: elements on a replica gate bias

- Built: lvt elements whose gates were held a PTAT offset below a replica at the 0.6 V output level, so that the channel rather than a junction sets R.
- Run: the pseudores bench on the schematic of that cell.
- Result: the string came out at 0.3 to 6 GOhm and fell by another factor of 50 with 0.3 V across. A channel biased on is three orders of magnitude below the wanted 1.15 TOhm and strongly non-linear at the output swing.
