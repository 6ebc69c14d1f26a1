# Pump bench loses the bias at -40 C once the header loads pbias

Symptom: with the ring's header added to pbias (benches/header_load.sp), the pump bench at tt (`signoff sim signoff/bobriq.toml pump --corner tt`) gave iu_r_cold_mv = 2.1e-7 and missed bias_temperature and bias_corner at 100 %. The temperature sweep's points at -40 and -35 C had every node of the bias at 0 V, and from -30 C on the unit was back at 172 mV. Every operating point of the deck logged failed gmin stepping before source stepping converged, 70 in one run, and the bench took 25 CPU-s against 4 before.

Cause: the solver, not the bias. Each operating point starts the header's drain at 0 V, where the 12,288-fin header with its gate at pbias draws a large current through the ring's resistor, and direct iteration and gmin stepping fail from there. The sweep's first point, taken 65 C from the last operating point, ended on a state with 0 V on every node, which does not meet the header's own current balance. A fresh operating point at -40 C with the pump off, and a supply ramp at -40 C with the pump on, both reach the running bias (16.75 uA from the probe).

Fix: benches/header_load.sp sets a nodeset of vdd on the header's drain, where the header holds it in every state that the bias can reach. The pump bench at tt then met all four rows with no failed gmin stepping (iu_r spread 1.14 %, deviation 1.71 %, trim step 7.67 %) in 3.96 CPU-s.

Run: `signoff sim signoff/bobriq.toml pump --corner tt` with the nodeset line of benches/header_load.sp removed.
