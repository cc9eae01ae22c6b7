// Verilator top: steps the frame runner's tick until it calls $finish.
#include <memory>
#include "Vkabrel_frames.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto run = std::make_unique<Vkabrel_frames>(context.get());
    run->tick = 0;
    run->eval();
    while (!context->gotFinish()) {
        run->tick = 1;
        run->eval();
        run->tick = 0;
        run->eval();
    }
    run->final();
    return 0;
}
