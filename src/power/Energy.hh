// Internal energy of one input edge from supply-current integrals.
// A supply source's current is negative while it delivers, so the energy
// drawn from VDD over [t0, t1] is  E = -VDD * integ(i)  and the leakage of
// the settled state over the same window is  -VDD * avg_settled(i) * (t1-t0).
#pragma once

namespace notch::power {

struct EdgeEnergy {
  double total = 0;   // J, whole window
  double leakage = 0; // J, settled-state power times the window
  double internal() const { return total - leakage; }
};

EdgeEnergy edgeEnergy(double vdd, double currentIntegral,
                      double settledCurrent, double window);

// Input capacitance from the charge the toggling source delivered (C = Q/V).
double inputCapacitance(double vdd, double sourceChargeIntegral);

} // namespace notch::power
