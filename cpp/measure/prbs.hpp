// ============================================================================
// prbs.hpp
// PRBS7 stream and 64:32 serialiser bit order
// ============================================================================
#pragma once

#include <cstdint>
#include <vector>

namespace measure {

// x^7 + x^6 + 1, Fibonacci form: each new bit is state bit 6 XOR state bit 5,
// it is shifted in at bit 0 and is also the output bit.
constexpr unsigned prbs7_seed = 0x7f;

std::vector<int> prbs7(long count, unsigned seed = prbs7_seed);

// Word w holds stream bits 64w .. 64w + 63, bit 0 sent first.
std::vector<uint64_t> pack_words(const std::vector<int>& bits);

// Beat 2w is word[31:0] and beat 2w + 1 is word[63:32].
std::vector<uint32_t> split_beats(const std::vector<uint64_t>& words);

// Beat k holds stream bits 32k .. 32k + 31, bit 32k on d32[0], which is the
// order of split_beats. A stream may end halfway through a word.
std::vector<uint32_t> stream_beats(const std::vector<int>& bits);

}  // namespace measure
