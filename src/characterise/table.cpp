// Two-dimensional lookup tables
#include "characterise/table.h"

#include <cmath>

#include "common/error.h"

namespace vorcc::characterise {

void Table::check() const {
  if (index1.size() < 2 || index2.size() < 2) throw Error("table: each axis needs two points");
  for (size_t i = 1; i < index1.size(); ++i)
    if (!(index1[i] > index1[i - 1])) throw Error("table: index_1 is not ascending");
  for (size_t j = 1; j < index2.size(); ++j)
    if (!(index2[j] > index2[j - 1])) throw Error("table: index_2 is not ascending");
  if (values.size() != index1.size()) throw Error("table: row count differs from index_1");
  for (const auto& row : values) {
    if (row.size() != index2.size()) throw Error("table: column count differs from index_2");
    for (double value : row)
      if (!std::isfinite(value)) throw Error("table: non-finite value");
  }
}

size_t intervalOf(const std::vector<double>& axis, double x) {
  if (axis.size() < 2) throw Error("table: axis too short");
  size_t i = 0;
  while (i + 2 < axis.size() && x > axis[i + 1]) ++i;
  return i;
}

double Table::lookup(double x, double y) const {
  check();
  if (!std::isfinite(x) || !std::isfinite(y)) throw Error("table: lookup at a point that is not finite");
  size_t i = intervalOf(index1, x), j = intervalOf(index2, y);
  double u = (x - index1[i]) / (index1[i + 1] - index1[i]);
  double v = (y - index2[j]) / (index2[j + 1] - index2[j]);
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
         u * v * values[i + 1][j + 1];
}

double geometricMidpoint(double a, double b) {
  if (a <= 0 || b <= 0) throw Error("table: geometric midpoint of a non-positive value");
  return std::sqrt(a * b);
}

}
