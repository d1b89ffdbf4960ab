// Characterised tables and their refinement midpoints
#include "characterise/table.h"

#include <cmath>

#include "common/error.h"

namespace vorcc::characterise {

double geometricMidpoint(double a, double b) {
  if (a <= 0 || b <= 0) throw Error("table: geometric midpoint of a non-positive value");
  return std::sqrt(a * b);
}

}
