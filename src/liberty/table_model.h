// Liberty lookup tables
#pragma once
#include <cstddef>
#include <vector>

namespace vorcc::liberty {

// Whether every value lies above the one before it
bool ascending(const std::vector<double>& values);

// Interval of an axis and the fraction along it, which leaves [0, 1] past either end
struct Position {
  size_t index = 0;
  double fraction = 0;
};

// Checks that the axis holds two or more ascending points and x is finite;
// what names the axis in the message
Position locate(const std::vector<double>& axis, double x, const char* what);

// Lookups interpolate linearly inside the grid. Outside it they extrapolate
// linearly along the first or last interval of each axis, as OpenSTA does, so
// a point past the grid follows the slope of the nearest two points.

// Table over input slew (ns) and load (pF), values[slew][load]
struct Table2 {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<std::vector<double>> values;

  double lookup(double slew, double load) const;

  // Throws unless both axes ascend over two or more points and values fill
  // the grid with finite numbers
  void check() const;
};

struct Table1 {
  std::vector<double> index1;
  std::vector<double> values;

  double lookup(double x) const;
};

}
