// SPEF writer for RC trees
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "rctree/rctree.h"

namespace ubtau::spef {

struct SpefStyle {
  enum class Cap { ff, pf };
  enum class Res { ohm, kohm };

  Cap cap = Cap::ff;
  Res res = Res::ohm;
  bool nameMap = false;  // net and instance names as *1, *2, ...
  char delimiter = ':';  // the one the tree's pin names use
  char divider = '/';    // of hierarchical names
  std::string busDelimiter = "[ ]";
  std::string design = "ubtau";
  std::string date;  // a fixed text, so that the same trees give the same bytes
  std::string vendor = "ubtau";
  std::string program = "ubtau";
  std::string version;
  std::string designFlow = "MISSING_NETS";
};

// A pin with no cell and no delimiter in its name is a port (*P); every other
// pin is an instance pin (*I). Throws std::invalid_argument for a tree whose
// arrays are not in preorder.
void writeSpef(std::ostream& out, const std::vector<rctree::RcTree>& trees, const SpefStyle& style);
void writeSpef(const std::string& path, const std::vector<rctree::RcTree>& trees, const SpefStyle& style);

}  // namespace ubtau::spef
