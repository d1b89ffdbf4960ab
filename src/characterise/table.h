// Two-dimensional lookup tables
#pragma once
#include <cstddef>
#include <vector>

namespace vorcc::characterise {

struct Table {
  std::vector<double> index1;  // input slew
  std::vector<double> index2;  // load
  std::vector<std::vector<double>> values;  // [index1][index2]

  // Bilinear between the neighbouring points, and linear extrapolation from
  // the last interval outside the grid, as OpenSTA does.
  double lookup(double x, double y) const;
  void check() const;
};

// Locates x in an ascending axis: the lower index of its interval
size_t intervalOf(const std::vector<double>& axis, double x);

double geometricMidpoint(double a, double b);

}
