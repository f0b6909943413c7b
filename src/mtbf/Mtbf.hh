// Synchronizer MTBF from a flop's resolution constants.
//   entry rate  = FD * FC * TW           (entries into metastability per s)
//   MTBF        = exp(t / tau) / (TW * FC * FD)
// For an N-stage chain every stage after the first adds one clock period
// less the next flop's setup and the clock-to-Q: t = (N-1)(T - tsu - tcq).
#pragma once

namespace notch::mtbf {

struct ResolutionModel {
  double tau = 0; // s
  double tw = 0;  // s
};

double entryRate(double fData, double fClock, double tw);
double resolutionTime(int stages, double period, double setup, double clockToQ);
// MTBF in seconds; +inf when it overflows a double.
double mtbf(const ResolutionModel &m, double t, double fData, double fClock);

} // namespace notch::mtbf
