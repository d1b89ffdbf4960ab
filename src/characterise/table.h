// Characterised tables and their refinement midpoints
#pragma once
#include "liberty/table_model.h"

namespace vorcc::characterise {

// The characteriser fills the Liberty table model directly
using Table = liberty::Table2;

double geometricMidpoint(double a, double b);

}
