// Error type
#pragma once
#include <stdexcept>
#include <string>
namespace vorcc {
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};
}
