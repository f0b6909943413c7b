#include "power/Energy.hh"

#include <cmath>

namespace notch::power {

EdgeEnergy edgeEnergy(double vdd, double currentIntegral, double settledCurrent,
                      double window) {
  EdgeEnergy e;
  e.total = -vdd * currentIntegral;
  e.leakage = -vdd * settledCurrent * window;
  return e;
}

double inputCapacitance(double vdd, double sourceChargeIntegral) {
  return std::abs(sourceChargeIntegral) / vdd;
}

} // namespace notch::power
