// Liberty units and numbers
#pragma once
#include <string>
#include <vector>

namespace vorcc::liberty {

// A Liberty unit such as 1ns, 1kohm or capacitive_load_unit (1, pf)
struct Unit {
  double value = 0;
  std::string suffix;

  std::string text() const;
  int exponent() const;  // power of ten of the suffix's prefix
  double si() const;
};

// Reads a unit whose suffix is a prefix (f, p, n, u, m, k, K or M) and the
// base (s, V, A, W, F or ohm, any case), and checks it is positive and in base
Unit parseUnit(const std::string& text, const std::string& base);

// x times 10^exponent, dividing for a negative exponent to stay exact where 1e-9 is not
double scaleByPowerOfTen(double x, int exponent);

// Shortest %g text of a value to the given significant digits
std::string formatNumber(double value, int digits = 10);
std::string formatList(const std::vector<double>& values, int digits = 10);

}
