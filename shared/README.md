# Reference documents

The reference documents of the project are copied here unchanged and are listed in the following table.

| Title | Author | Used for | File |
|---|---|---|---|
| Process Variability Modeling for VLSI Circuit Simulation | Samar K. Saha | Mismatch model of the variability stage (parameter split, Pelgrom scaling, Monte Carlo at fixed global corners, sensitivity sum) | [process-variability-modeling-for-vlsi-circuit-simulation.txt](process-variability-modeling-for-vlsi-circuit-simulation.txt) |
