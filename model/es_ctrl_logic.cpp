// Logic wrapper: Verilated es_ctrl

#include "es_ctrl_logic.hpp"

#include "Ves_ctrl.h"
#include "verilated.h"

namespace es {

EsCtrl::EsCtrl() : context_(std::make_unique<VerilatedContext>())
{
    context_->threads(1);
    top_ = std::make_unique<Ves_ctrl>(context_.get(), "es_ctrl");
    evaluate(LogicInputs{});
}

EsCtrl::~EsCtrl()
{
    top_->final();
}

// Inputs change only at clock edges and APB steps, so one eval settles the design
void EsCtrl::evaluate(const LogicInputs& inputs)
{
    top_->ref_clk = inputs.ref_clk;
    top_->fdiv = inputs.fdiv;
    top_->fdiv_half = inputs.fdiv_half;
    top_->pclk = inputs.pclk;
    top_->presetn = inputs.presetn;
    top_->psel = inputs.psel;
    top_->penable = inputs.penable;
    top_->pwrite = inputs.pwrite;
    top_->paddr = inputs.paddr & 0xff;
    top_->pwdata = inputs.pwdata;
    top_->eval();

    outputs_.band = top_->band;
    outputs_.trim = top_->trim;
    outputs_.pre = top_->pre;
    outputs_.s = top_->s;
    outputs_.en = top_->en;
    outputs_.pfd_rst = top_->pfd_rst;
    outputs_.gate_en = top_->gate_en;
    outputs_.p = top_->p;
    outputs_.lock = top_->lock;
    outputs_.prdata = top_->prdata;
    outputs_.pready = top_->pready;
    outputs_.pslverr = top_->pslverr;
}

}  // namespace es
