// RC network of one net
#pragma once
#include <cstddef>
#include <string>
#include <vector>

namespace vorcc::parasitics {

// Elements between nodes of the net; ground is not a node, and a capacitor
// always goes to ground (coupling capacitors are grounded when read)
struct Resistor {
  size_t a = 0, b = 0;
  double ohms = 0;
};

struct Capacitor {
  size_t node = 0;
  double farads = 0;
};

enum class PinDirection { input, output, bidirectional };

// A connection of the net: an instance pin (*I, "u1:A") or a port (*P)
struct NetPin {
  std::string name;
  bool port = false;
  PinDirection direction = PinDirection::input;
  std::string cell;  // the *D of an instance pin, empty if none
  size_t node = 0;
};

struct Network {
  std::string name;
  double totalCapacitance = 0;     // as the *D_NET line gives it, F
  double couplingCapacitance = 0;  // coupling capacitors, grounded, F
  std::vector<std::string> nodes;
  std::vector<Resistor> resistors;
  std::vector<Capacitor> capacitors;
  std::vector<NetPin> pins;
  size_t driver = 0;  // index into pins
};

}  // namespace vorcc::parasitics
