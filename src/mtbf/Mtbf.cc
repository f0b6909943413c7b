#include "mtbf/Mtbf.hh"

#include <cmath>
#include <stdexcept>

namespace notch::mtbf {

double entryRate(double fData, double fClock, double tw) {
  if (fData < 0 || fClock < 0 || tw < 0)
    throw std::invalid_argument("MTBF-1 rates and window must be >= 0");
  return fData * fClock * tw;
}

double resolutionTime(int stages, double period, double setup, double clockToQ) {
  if (stages < 1)
    throw std::invalid_argument("MTBF-2 a chain has at least one stage");
  return (stages - 1) * (period - setup - clockToQ);
}

double mtbf(const ResolutionModel &m, double t, double fData, double fClock) {
  if (m.tau <= 0 || m.tw <= 0)
    throw std::invalid_argument("MTBF-3 tau and TW must be > 0");
  return std::exp(t / m.tau) / entryRate(fData, fClock, m.tw);
}

} // namespace notch::mtbf
