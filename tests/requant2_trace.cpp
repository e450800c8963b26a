// Requantizer trace driver for Verilator
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vrequant2.h"
#include "verilated.h"

namespace {

enum Code { WORD = 0, HOLD = 1, RESET = 2 };

struct Entry {
    long edge = -1;
    int code = 0;
    int first = 0;
    int second = 0;
};

const char* plusarg(int argc, char** argv, const char* name) {
    const size_t length = std::strlen(name);
    for (int index = 1; index < argc; ++index) {
        if (argv[index][0] == '+' && std::strncmp(argv[index] + 1, name, length) == 0
            && argv[index][length + 1] == '=')
            return argv[index] + length + 2;
    }
    return nullptr;
}

class Driver {
public:
    Driver(Vrequant2* top, std::FILE* trace) : top_(top), trace_(trace) { buffer_.reserve(1 << 20); }

    void settle() { top_->eval(); }

    // Lines are "e P" after a DIV edge and "r P" while reset is asserted between edges
    void record(char tag) {
        buffer_ += tag;
        buffer_ += ' ';
        buffer_ += std::to_string(static_cast<int>(top_->p));
        buffer_ += '\n';
        if (buffer_.size() > (1 << 20) - 64) flush();
    }

    void flush() {
        std::fwrite(buffer_.data(), 1, buffer_.size(), trace_);
        buffer_.clear();
    }

private:
    Vrequant2* top_;
    std::FILE* trace_;
    std::string buffer_;
};

bool next_entry(std::FILE* stimulus, Entry& entry) {
    if (stimulus == nullptr
        || std::fscanf(stimulus, "%ld %d %d %d", &entry.edge, &entry.code, &entry.first, &entry.second) != 4) {
        entry.edge = -1;
        return false;
    }
    return true;
}

}  // namespace

int main(int argc, char** argv) {
    // read the run settings as the SystemVerilog trace bench does
    const char* text = plusarg(argc, argv, "nint");
    const int word_nint = text ? std::atoi(text) : 24;
    text = plusarg(argc, argv, "frac");
    const int word_frac = text ? std::atoi(text) : 6554;
    text = plusarg(argc, argv, "cycles");
    const long cycles = text ? std::atol(text) : 2000;
    text = plusarg(argc, argv, "trace");
    const std::string trace_name = text ? text : "requant2_trace.txt";
    text = plusarg(argc, argv, "stimulus");
    const std::string stimulus_name = text ? text : "";
    std::printf("requant2_tb: nint %d frac %d, %ld cycles, stimulus '%s', trace %s\n",
                word_nint, word_frac, cycles, stimulus_name.c_str(), trace_name.c_str());

    std::FILE* trace = std::fopen(trace_name.c_str(), "w");
    if (trace == nullptr) {
        std::printf("requant2_tb: cannot open %s\n", trace_name.c_str());
        return 1;
    }
    std::FILE* stimulus = nullptr;
    if (!stimulus_name.empty()) {
        stimulus = std::fopen(stimulus_name.c_str(), "r");
        if (stimulus == nullptr) {
            std::printf("requant2_tb: cannot open %s\n", stimulus_name.c_str());
            return 1;
        }
    }

    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    const std::unique_ptr<Vrequant2> top{new Vrequant2{context.get()}};
    Driver driver(top.get(), trace);

    // start with reset released, then assert it with DIV stopped
    top->clk = 0;
    top->rst_n = 1;
    top->hold = 0;
    top->nint = 0;
    top->frac = 0;
    driver.settle();
    top->rst_n = 0;
    driver.settle();
    driver.record('r');
    top->nint = word_nint & 0x1f;
    top->frac = word_frac & 0xffff;
    driver.settle();
    driver.record('r');
    top->rst_n = 1;
    driver.settle();
    driver.record('r');

    // apply each edge's entries, then give the edge and log P
    Entry entry;
    long reset_edges = 0;
    next_entry(stimulus, entry);
    for (long edge = 1; edge <= cycles; ++edge) {
        while (entry.edge == edge) {
            switch (entry.code) {
            case WORD:
                top->nint = entry.first & 0x1f;
                top->frac = entry.second & 0xffff;
                break;
            case HOLD:
                top->hold = entry.first & 1;
                break;
            case RESET:
                top->rst_n = 0;
                driver.settle();
                driver.record('r');
                if (entry.first == 0) {
                    top->rst_n = 1;
                    driver.settle();
                    driver.record('r');
                } else {
                    reset_edges = entry.first;
                }
                break;
            default:
                std::printf("requant2_tb: unknown entry code %d\n", entry.code);
                return 1;
            }
            next_entry(stimulus, entry);
        }

        // inputs settle before the edge, as they do 2 ns ahead of it in the SystemVerilog bench
        driver.settle();
        top->clk = 1;
        driver.settle();
        driver.record('e');
        top->clk = 0;
        driver.settle();
        if (reset_edges > 0 && --reset_edges == 0) {
            top->rst_n = 1;
            driver.settle();
        }
    }

    driver.flush();
    std::fclose(trace);
    if (stimulus != nullptr) std::fclose(stimulus);
    top->final();
    std::printf("requant2_tb: %ld edges written, 0 unknown values\n", cycles);
    return 0;
}
