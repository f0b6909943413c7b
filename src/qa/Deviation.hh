// Figures as aggregates of deviations, and how a gate perturbs them.
//
// Every error figure NOTCH gates is an aggregate of deviations
//     d_i = (value_i - reference_i) / scale_i
// -- the median or the largest |d_i| (a table against shipped, a model
// against direct runs, OpenSTA against ngspice, tau by two methods) or the
// smallest (a planted fault's move, which must show on both methods).
// Perturbing with factor k moves every value to reference + k (value -
// reference): k = 1 is the data as measured, k = -1 mirrors each deviation
// about its reference, and a gate's self-test finds the k that lands the
// figure just past and just inside its limit. A NaN anywhere makes the
// figure NaN: nothing is dropped on the way to a gate.
#pragma once

#include <string>
#include <vector>

namespace notch::qa {

struct Deviation {
  double value = 0, reference = 0, scale = 1;
  double at(double k = 1) const; // (k (value - reference)) / scale
};

enum class Aggregate { median, max, min };

// Of |d_i(k)|; NaN when the list is empty or any deviation is NaN.
double aggregate(const std::vector<Deviation> &d, Aggregate a, double k = 1);

// The specification's tolerance of a value against its reference: the
// larger of `rel` times |reference| and the floor `abs` (5 % or 2 ps, 5 % or
// 1 fJ, 10 % ...), in the reference's unit.
double tolerance(double reference, double rel, double abs);

} // namespace notch::qa
