// TDC decode command line

#include <cctype>
#include <cstdint>
#include <cstdio>
#include <iostream>
#include <memory>
#include <string>

#include "Vtdc_decode.h"
#include "verilated.h"

namespace {

const uint64_t kDone = uint64_t(1) << 41;

bool parse_word(const std::string &text, uint64_t &word)
{
    if (text.size() != 11)
        return false;
    word = 0;
    for (char digit : text) {
        if (!std::isxdigit(static_cast<unsigned char>(digit)))
            return false;
        word = (word << 4) | std::stoul(std::string(1, digit), nullptr, 16);
    }

    // Refuse bits above raw[41]
    return (word >> 42) == 0;
}

void clock_ref(Vtdc_decode &top)
{
    top.clk_ref = 1;
    top.eval();
    top.clk_ref = 0;
    top.eval();
}

}  // namespace

int main(int argc, char **argv)
{
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vtdc_decode>(context.get());

    // Reset the decoder
    top->clk_ref = 0;
    top->raw = 0;
    top->rst_n = 0;
    top->eval();
    top->rst_n = 1;
    top->eval();

    std::string line;
    long number = 0;
    while (std::getline(std::cin, line)) {
        ++number;

        // Trim blanks and skip empty lines
        const auto first = line.find_first_not_of(" \t\r\n");
        if (first == std::string::npos)
            continue;
        const auto last = line.find_last_not_of(" \t\r\n");
        const std::string text = line.substr(first, last - first + 1);

        uint64_t word = 0;
        if (!parse_word(text, word)) {
            std::cerr << "tdc_decode_cli: line " << number
                      << ": expected 11 hex digits of raw[41:0], got '"
                      << text << "'\n";
            return 1;
        }

        // Load the word on a done pulse
        top->raw = word & ~kDone;
        top->eval();
        top->raw = word | kDone;
        top->eval();
        top->raw = word & ~kDone;
        top->eval();

        // Let the toggle reach clk_ref, then read the held result
        clock_ref(*top);
        std::printf("%u %u %u %u %u %d\n", unsigned(top->start_code),
                    unsigned(top->stop_code), unsigned(top->delta),
                    unsigned(top->sign), unsigned(top->magnitude),
                    static_cast<int>(static_cast<int16_t>(top->error << 4) >> 4));
        clock_ref(*top);
    }

    top->final();
    return 0;
}
