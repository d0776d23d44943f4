// Moments by a dense nodal solve, a cross-check of the tree passes
#pragma once

#include "moments/moments.h"

namespace ubtau::moments {

// G m_k = -C m_{k-1} over the nodes below the root, the root being the ideal
// source. The admittance moments come from the current in the root's
// conductance row. O(N^3); for tests and small nets.
Moments computeDenseMoments(const rctree::RcTree& tree);

}  // namespace ubtau::moments
