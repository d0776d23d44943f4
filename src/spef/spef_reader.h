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

// The header of a file, for writing another one in the same units
struct SpefHeader {
  std::string design;
  char delimiter = ':';
  char divider = '/';
  std::string busDelimiter = "[ ]";
  bool picofarad = false;  // *C_UNIT 1 PF, else written as 1 FF
  bool kilohm = false;     // *R_UNIT 1 KOHM, else written as 1 OHM
  bool nameMap = false;
};

// Every *D_NET and the header; a file with no net is refused
struct SpefFile {
  SpefHeader header;
  std::vector<rctree::RcTree> nets;
};
SpefFile readSpefFile(const std::string& path);

// A file that holds exactly one *D_NET
rctree::RcTree readNet(const std::string& path);
rctree::RcTree readNet(std::istream& in, const std::string& file);

}  // namespace ubtau::spef
