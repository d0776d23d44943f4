// SPEF reader for detailed nets
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "rctree/rctree.h"

namespace ubtau::spef {

// Every *D_NET in file order, values in SI. The first refused line throws
// rctree::InputError and nothing is returned.
std::vector<rctree::RcTree> readSpef(const std::string& path);
std::vector<rctree::RcTree> readSpef(std::istream& in, const std::string& file);

// A file that holds exactly one *D_NET
rctree::RcTree readNet(const std::string& path);
rctree::RcTree readNet(std::istream& in, const std::string& file);

}  // namespace ubtau::spef
