// The output inverter of a cell, read from the kit's netlist
#pragma once

#include <string>
#include <vector>

#include "stage/stage_model.h"

namespace ubtau::charact {

// The device lines of a subcircuit, continuation lines joined. A line that
// does not give four nodes and a model is refused with file and line.
std::vector<stage::Device> subcircuitDevices(const std::string& netlist, const std::string& cell);

// The two devices whose drains are the pin: one n-channel with its source
// and bulk on ground, one p-channel with its source and bulk on the supply,
// gates on one internal node, and the pin on no other terminal of the cell.
// A pin driven any other way is refused with the cell and pin named.
stage::OutputStage findOutputStage(const std::vector<stage::Device>& devices, const std::string& cell,
                                   const std::string& pin, const std::string& supply = "VDD",
                                   const std::string& ground = "VSS");

}  // namespace ubtau::charact
