// Noiseless lane waveform
#pragma once

#include "measure.hpp"
#include "tables.hpp"

#include <string>

namespace model {

// Slicer input of a lane between two neighbours, in the lane deck's format
// (time in s and v(rx_dq) in V, one header line), from t = 0 to the last bit's end
long write_wave(const CornerTables &tables, const measure::Bits &victim, const measure::Bits &left,
                const measure::Bits &right, double step_ps, const std::string &path);

}  // namespace model
