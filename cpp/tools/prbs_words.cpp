// ============================================================================
// prbs_words.cpp
// PRBS7 stimulus for the d32 bus as PWL files
// ============================================================================
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <exception>
#include <string>
#include <sys/stat.h>

#include "../measure/prbs.hpp"
#include "../measure/waveform.hpp"
#include "options.hpp"

namespace {

const char* usage =
    "usage: prbs_words --bits N --ui SECONDS --t0 SECONDS --edge SECONDS --vdd VOLTS --out DIR\n"
    "\n"
    "  --bits N            stream length, a positive multiple of 32\n"
    "  --ui SECONDS        line unit interval (100e-12); a beat lasts 32 UI\n"
    "  --t0 SECONDS        start of beat 0\n"
    "  --edge SECONDS      0 to 100 % edge time, shorter than a beat\n"
    "  --vdd VOLTS         CMOS high level\n"
    "  --out DIR           existing folder for the files below\n"
    "\n"
    "The stream is PRBS7, x^7 + x^6 + 1, from the all-ones state 1111111: each new\n"
    "bit is state bit 6 XOR state bit 5, shifted in at bit 0 and sent. It starts\n"
    "0000001. Word w holds stream bits 64w .. 64w+63 (bit 0 first); beat 2w is\n"
    "word[31:0] and beat 2w+1 is word[63:32], so stream bit 32k + j is on d32[j] in\n"
    "beat k, which lasts from t0 + 32k*ui to t0 + 32(k+1)*ui. A stream of an odd\n"
    "number of beats ends after word[31:0] of its last word.\n"
    "\n"
    "Writes DIR/d32_J.pwl for J = 0..31, one 'time value' pair a line, 0 until t0,\n"
    "each edge starting at a beat boundary, and DIR/sent_bits.txt, the stream in\n"
    "sending order on one line.\n"
    "Exit status: 0 written, 1 error, 2 usage error.\n";

FILE* open_output(const std::string& path)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw measure::MeasureError(path + ": cannot write: " + std::strerror(errno));
    return file;
}

void close_output(FILE* file, const std::string& path)
{
    bool failed = std::ferror(file) != 0;
    if (std::fclose(file) != 0 || failed)
        throw measure::MeasureError(path + ": write failed");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"bits", "ui", "t0", "edge", "vdd", "out"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }

        long        count = options.integer("bits");
        double      ui    = options.number("ui");
        double      t0    = options.number("t0");
        double      edge  = options.number("edge");
        double      vdd   = options.number("vdd");
        std::string out   = options.text("out");
        double      beat  = 32 * ui;

        if (count <= 0 || count % 32 != 0)
            throw tools::UsageError("--bits must be a positive multiple of 32");
        if (!(ui > 0.0))
            throw tools::UsageError("--ui must be positive");
        if (t0 < 0.0)
            throw tools::UsageError("--t0 must not be negative");
        if (!(edge > 0.0) || edge >= beat)
            throw tools::UsageError("--edge must be positive and shorter than a beat");
        if (!(vdd > 0.0))
            throw tools::UsageError("--vdd must be positive");

        struct stat status;
        if (stat(out.c_str(), &status) != 0 || !S_ISDIR(status.st_mode))
            throw measure::MeasureError(out + ": output folder does not exist");

        std::vector<int>      stream = measure::prbs7(count);
        std::vector<uint32_t> beats  = measure::stream_beats(stream);

        // One PWL file per bus line
        for (int line = 0; line < 32; ++line) {
            std::string path = out + "/d32_" + std::to_string(line) + ".pwl";
            FILE*       file = open_output(path);
            int         level = 0;
            std::fprintf(file, "%.9e %.6f\n", 0.0, 0.0);
            for (size_t k = 0; k < beats.size(); ++k) {
                int    next  = (beats[k] >> line) & 1u;
                double start = t0 + k * beat;
                if (start > 0.0)
                    std::fprintf(file, "%.9e %.6f\n", start, level * vdd);
                std::fprintf(file, "%.9e %.6f\n", start + edge, next * vdd);
                level = next;
            }
            std::fprintf(file, "%.9e %.6f\n", t0 + beats.size() * beat, level * vdd);
            close_output(file, path);
        }

        // Stream in sending order
        std::string path = out + "/sent_bits.txt";
        FILE*       file = open_output(path);
        for (int bit : stream)
            std::fputc(bit ? '1' : '0', file);
        std::fputc('\n', file);
        close_output(file, path);
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "prbs_words: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "prbs_words: error: %s\n", error.what());
        return 1;
    }
}
