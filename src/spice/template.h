// Deck template rendering
#pragma once
#include <map>
#include <string>

namespace vorcc::spice {

// Replaces every {{name}} in text. An unknown or unused name is an error.
std::string render(const std::string& text, const std::map<std::string, std::string>& values);

std::string spiceNumber(double value);

}
