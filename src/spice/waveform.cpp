// ngspice wrdata tables and log checks
#include "spice/waveform.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "common/error.h"
#include "spice/hash.h"

namespace vorcc::spice {

const std::vector<double>& Waveform::column(const std::string& name) const {
  for (size_t i = 0; i < names.size(); ++i)
    if (names[i] == name) return columns[i];
  throw Error("waveform has no vector " + name);
}

bool Waveform::has(const std::string& name) const {
  return std::find(names.begin(), names.end(), name) != names.end();
}

static bool parseDouble(const std::string& field, double& value) {
  const char* begin = field.c_str();
  char* end = nullptr;
  value = std::strtod(begin, &end);
  return end != begin && *end == '\0' && std::isfinite(value);
}

Waveform parseWaveform(const std::string& text, const std::string& source) {
  Waveform wave;
  std::istringstream lines(text);
  std::string line;
  size_t number = 0;
  bool header = false;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream fields(line);
    std::vector<std::string> tokens;
    for (std::string token; fields >> token;) tokens.push_back(token);
    if (tokens.empty()) continue;
    if (!header) {
      if (tokens.size() < 2) throw Error(source + ":" + std::to_string(number) + ": no vector names");
      wave.names.assign(tokens.begin() + 1, tokens.end());
      wave.columns.assign(wave.names.size(), {});
      header = true;
      continue;
    }
    if (tokens.size() != wave.names.size() + 1)
      throw Error(source + ":" + std::to_string(number) + ": expected " +
                  std::to_string(wave.names.size() + 1) + " values, found " + std::to_string(tokens.size()));
    std::vector<double> values(tokens.size());
    for (size_t i = 0; i < tokens.size(); ++i)
      if (!parseDouble(tokens[i], values[i]))
        throw Error(source + ":" + std::to_string(number) + ": unparsed value '" + tokens[i] + "'");
    wave.time.push_back(values[0]);
    for (size_t i = 1; i < values.size(); ++i) wave.columns[i - 1].push_back(values[i]);
  }
  if (!header) throw Error(source + ": empty waveform");
  if (wave.time.empty()) throw Error(source + ": waveform has no rows");
  return wave;
}

Waveform readWaveform(const std::filesystem::path& file) {
  if (!std::filesystem::exists(file)) throw Error("missing waveform " + file.string());
  return parseWaveform(readText(file), file.string());
}

std::string findLogError(const std::string& log) {
  static const std::regex bad(
      "(error|failed|abort|too small|singular|no such|not found|unknown|cannot|can't|warning|fatal)",
      std::regex::icase);
  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line))
    if (std::regex_search(line, bad)) return line;
  return "";
}

std::string beginMarker(size_t index) { return "vorcc-point " + std::to_string(index) + " begin"; }
std::string endMarker(size_t index) { return "vorcc-point " + std::to_string(index) + " end"; }

std::vector<std::string> splitPointLogs(const std::string& log, size_t points) {
  std::vector<std::string> segments;
  size_t position = 0;
  for (size_t index = 0; index < points; ++index) {
    std::string begin = beginMarker(index) + "\n", end = endMarker(index) + "\n";
    size_t start = log.find(begin, position);
    if (start == std::string::npos) throw Error("log: point " + std::to_string(index) + " never started");
    if (index == 0) {
      std::string before = findLogError(log.substr(0, start));
      if (!before.empty()) throw Error("log: before the first point: " + before);
    }
    size_t stop = log.find(end, start);
    if (stop == std::string::npos) throw Error("log: point " + std::to_string(index) + " has no end marker");
    segments.push_back(log.substr(start + begin.size(), stop - start - begin.size()));
    position = stop + end.size();
  }
  return segments;
}

}
