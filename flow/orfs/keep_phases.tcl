# track and top_rst are the same function, and opt_merge would fold them into
# one flip-flop. The analog block needs each phase from its own flip-flop.
yosys proc
yosys setattr -set keep 1 w:track w:top_rst %u w:drive %u %ci1 w:* %d
