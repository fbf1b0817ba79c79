// d_cosim shim for Verilator

#include <cstddef>
#include <cstdint>

#include "Vlng.h"
#include "verilated.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// The stock shim shifts an int by the bit number, which breaks every port
// wider than 32 bits (VlWide and QData). These helpers address each bit by
// its word, so din and dout can stay single vectors. Bits keep the vlnggen
// order: node 0 of a port is its MSB.

namespace {

template <typename T>
bool read_bit(const T &value, unsigned bit)
{
    return (static_cast<uint64_t>(value) >> bit) & 1u;
}

template <std::size_t Words>
bool read_bit(const VlWide<Words> &value, unsigned bit)
{
    return (value.at(bit >> 5) >> (bit & 31u)) & 1u;
}

template <typename T>
void write_bit(T &value, unsigned bit, bool on)
{
    const uint64_t mask = uint64_t(1) << bit;
    const uint64_t word = static_cast<uint64_t>(value);
    value = static_cast<T>(on ? (word | mask) : (word & ~mask));
}

template <std::size_t Words>
void write_bit(VlWide<Words> &value, unsigned bit, bool on)
{
    const EData mask = EData(1) << (bit & 31u);
    if (on)
        value.at(bit >> 5) |= mask;
    else
        value.at(bit >> 5) &= ~mask;
}

// Count port bits
#define VL_DATA(size, name, msb, lsb, ...) + ((msb) - (lsb) + 1)
const unsigned int in_bits = 0
#include "inputs.h"
    ;
const unsigned int out_bits = 0
#include "outputs.h"
    ;
const unsigned int inout_bits = 0
#include "inouts.h"
    ;
#undef VL_DATA

// Use one d_cosim instance per library, because this history is shared
unsigned char previous_output[out_bits + inout_bits + 1];

// Accept one input bit
void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    Vlng *top = static_cast<Vlng *>(info->handle);

    // Keep the last value on unknown input because Verilator is two-state
    if (value->state == UNKNOWN)
        return;
    const bool on = value->state == ONE;

#define VL_DATA(size, name, msb, lsb, ...)                      \
    if (index < unsigned((msb) - (lsb) + 1)) {                  \
        write_bit(top->name, (msb) - index, on);                \
        return;                                                 \
    }                                                           \
    index -= (msb) - (lsb) + 1;
#include "inputs.h"
#undef VL_DATA

    unsigned int offset = out_bits;
#define VL_DATA(size, name, msb, lsb, ...)                      \
    if (index < unsigned((msb) - (lsb) + 1)) {                  \
        write_bit(top->name, (msb) - index, on);                \
        previous_output[offset + index] = on;                   \
        return;                                                 \
    }                                                           \
    index -= (msb) - (lsb) + 1;                                 \
    offset += (msb) - (lsb) + 1;
#include "inouts.h"
#undef VL_DATA
}

// Evaluate and report changed outputs
void step(struct co_info *info)
{
    Vlng *top = static_cast<Vlng *>(info->handle);
    Digital_t out = {ZERO, STRONG};
    unsigned int index = 0;

    top->eval();

#define VL_DATA(size, name, msb, lsb, ...)                      \
    for (int bit = (msb); bit >= (lsb); --bit, ++index) {       \
        const unsigned char now = read_bit(top->name, bit);     \
        if (now != previous_output[index]) {                    \
            previous_output[index] = now;                       \
            out.state = now ? ONE : ZERO;                       \
            (*info->out_fn)(info, index, &out);                 \
        }                                                       \
    }
#include "outputs.h"
#include "inouts.h"
#undef VL_DATA
}

// Free the model at the end of the run
void cleanup(struct co_info *info)
{
    Vlng *top = static_cast<Vlng *>(info->handle);
    VerilatedContext *context = top->contextp();
    top->final();
    delete top;
    delete context;
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *info)
{
    // Keep the context alive for the whole run
    VerilatedContext *context = new VerilatedContext;
    Vlng *top = new Vlng{context};

    info->handle = top;
    info->step = step;
    info->cleanup = cleanup;
    info->in_fn = accept_input;
    info->in_count = in_bits;
    info->out_count = out_bits;
    info->inout_count = inout_bits;

    // Verilator only advances on new input
    info->method = After_input;
}
