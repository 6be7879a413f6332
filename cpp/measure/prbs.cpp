// ============================================================================
// prbs.cpp
// PRBS7 stream and 64:32 serialiser bit order
// ============================================================================
#include "prbs.hpp"

#include "waveform.hpp"

namespace measure {

std::vector<int> prbs7(long count, unsigned seed)
{
    if (count <= 0)
        throw MeasureError("PRBS7 length must be positive");
    unsigned state = seed & 0x7f;
    if (state == 0)
        throw MeasureError("PRBS7 seed must not be zero");

    std::vector<int> bits;
    bits.reserve(count);
    for (long i = 0; i < count; ++i) {
        unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state         = ((state << 1) | next) & 0x7f;
        bits.push_back(static_cast<int>(next));
    }
    return bits;
}

std::vector<uint64_t> pack_words(const std::vector<int>& bits)
{
    if (bits.empty() || bits.size() % 64 != 0)
        throw MeasureError("stream length must be a positive multiple of 64 bits");
    std::vector<uint64_t> words(bits.size() / 64, 0);
    for (size_t i = 0; i < bits.size(); ++i)
        if (bits[i])
            words[i / 64] |= uint64_t{1} << (i % 64);
    return words;
}

std::vector<uint32_t> split_beats(const std::vector<uint64_t>& words)
{
    std::vector<uint32_t> beats;
    beats.reserve(2 * words.size());
    for (uint64_t word : words) {
        beats.push_back(static_cast<uint32_t>(word & 0xffffffffu));
        beats.push_back(static_cast<uint32_t>(word >> 32));
    }
    return beats;
}

std::vector<uint32_t> stream_beats(const std::vector<int>& bits)
{
    if (bits.empty() || bits.size() % 32 != 0)
        throw MeasureError("stream length must be a positive multiple of 32 bits");
    std::vector<uint32_t> beats(bits.size() / 32, 0);
    for (size_t i = 0; i < bits.size(); ++i)
        if (bits[i])
            beats[i / 32] |= uint32_t{1} << (i % 32);
    return beats;
}

}  // namespace measure
