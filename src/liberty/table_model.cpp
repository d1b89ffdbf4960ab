// Liberty lookup tables
#include "liberty/table_model.h"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

#include "common/error.h"

namespace vorcc::liberty {

bool ascending(const std::vector<double>& values) {
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) return false;
  return true;
}

Position locate(const std::vector<double>& axis, double x, const char* what) {
  if (axis.size() < 2) throw Error(std::string(what) + " axis has " + std::to_string(axis.size()) + " point(s), needs two");
  if (!ascending(axis)) throw Error(std::string(what) + " axis is not ascending");
  if (!std::isfinite(x)) throw Error(std::string(what) + " lookup at a value that is not finite");
  size_t upper = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
  size_t index = std::min(std::max<size_t>(upper, 1), axis.size() - 1) - 1;
  return {index, (x - axis[index]) / (axis[index + 1] - axis[index])};
}

void Table2::check() const {
  for (const auto& [axis, name] : {std::pair{&index1, "index_1"}, std::pair{&index2, "index_2"}}) {
    if (axis->size() < 2) throw Error(std::string("table ") + name + " has fewer than two points");
    if (!ascending(*axis)) throw Error(std::string("table ") + name + " is not ascending");
  }
  if (values.size() != index1.size())
    throw Error("table has " + std::to_string(values.size()) + " rows for " + std::to_string(index1.size()) +
                " index_1 points");
  for (const auto& row : values) {
    if (row.size() != index2.size())
      throw Error("table row has " + std::to_string(row.size()) + " values for " + std::to_string(index2.size()) +
                  " index_2 points");
    for (double value : row)
      if (!std::isfinite(value)) throw Error("table holds a value that is not finite");
  }
}

double Table2::lookup(double slew, double load) const {
  check();
  const Position row = locate(index1, slew, "slew");
  const Position column = locate(index2, load, "load");
  const size_t i = row.index, j = column.index;
  const double u = row.fraction, v = column.fraction;
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
         u * v * values[i + 1][j + 1];
}

double Table1::lookup(double x) const {
  const Position at = locate(index1, x, "index");
  if (values.size() != index1.size())
    throw Error("table has " + std::to_string(values.size()) + " values for " + std::to_string(index1.size()) +
                " index points");
  return (1 - at.fraction) * values[at.index] + at.fraction * values[at.index + 1];
}

}
