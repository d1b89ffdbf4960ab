// Result cache keyed by deck
#pragma once
#include <boost/json.hpp>

#include <filesystem>
#include <optional>
#include <string>

namespace vorcc::spice {

// The key covers the stand-alone deck body, the netlist text and the resolved
// model setup, so two headers that load the same models share entries.
std::string cacheKey(const std::string& deckBody, const std::string& netlistText, const std::string& setupKey);

class Cache {
 public:
  explicit Cache(std::filesystem::path folder);
  std::optional<boost::json::object> find(const std::string& key) const;
  void store(const std::string& key, const boost::json::object& result) const;

 private:
  std::filesystem::path pathFor(const std::string& key) const;
  std::filesystem::path folder_;
};

}
