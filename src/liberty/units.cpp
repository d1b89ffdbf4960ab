// Liberty units and numbers
#include "liberty/units.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>

#include "common/error.h"

namespace vorcc::liberty {

namespace {

struct UnitParts {
  std::string base;
  int exponent = 0;
};

// Split a suffix such as kohm or pf into its SI base and prefix exponent
UnitParts splitUnit(const std::string& suffix) {
  std::string lower = suffix;
  std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });

  UnitParts parts;
  std::string prefix;
  if (lower.size() >= 3 && lower.compare(lower.size() - 3, 3, "ohm") == 0) {
    parts.base = "ohm";
    prefix = suffix.substr(0, suffix.size() - 3);
  } else if (!lower.empty()) {
    static const std::map<char, std::string> bases = {{'s', "s"}, {'v', "V"}, {'a', "A"}, {'w', "W"}, {'f', "F"}};
    auto found = bases.find(lower.back());
    if (found == bases.end()) throw Error("unknown unit '" + suffix + "'");
    parts.base = found->second;
    prefix = suffix.substr(0, suffix.size() - 1);
  } else {
    throw Error("unit has no suffix");
  }

  static const std::map<std::string, int> exponents = {{"", 0}, {"f", -15}, {"p", -12}, {"n", -9}, {"u", -6},
                                                       {"m", -3}, {"k", 3},  {"K", 3},   {"M", 6}};
  auto exponent = exponents.find(prefix);
  if (exponent == exponents.end()) throw Error("unknown prefix in unit '" + suffix + "'");
  parts.exponent = exponent->second;
  return parts;
}

}

std::string Unit::text() const { return formatNumber(value) + suffix; }

int Unit::exponent() const { return splitUnit(suffix).exponent; }

double Unit::si() const { return scaleByPowerOfTen(value, exponent()); }

Unit parseUnit(const std::string& text, const std::string& base) {
  const char* begin = text.data();
  const char* end = begin + text.size();
  while (begin < end && std::isspace(static_cast<unsigned char>(*begin))) ++begin;

  Unit unit;
  auto [stop, code] = std::from_chars(begin, end, unit.value);
  if (code != std::errc() || stop == begin) throw Error("unit '" + text + "' does not start with a number");
  while (stop < end && std::isspace(static_cast<unsigned char>(*stop))) ++stop;
  unit.suffix.assign(stop, end);
  while (!unit.suffix.empty() && std::isspace(static_cast<unsigned char>(unit.suffix.back()))) unit.suffix.pop_back();

  if (!(unit.value > 0) || !std::isfinite(unit.value)) throw Error("unit '" + text + "' is not positive");
  if (splitUnit(unit.suffix).base != base) throw Error("unit '" + text + "' is not in " + base);
  return unit;
}

double scaleByPowerOfTen(double x, int exponent) {
  double power = 1;
  for (int k = 0; k < std::abs(exponent); ++k) power *= 10;
  return exponent >= 0 ? x * power : x / power;
}

std::string formatNumber(double value, int digits) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
  return buffer;
}

std::string formatList(const std::vector<double>& values, int digits) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + formatNumber(values[i], digits);
  return text;
}

}
