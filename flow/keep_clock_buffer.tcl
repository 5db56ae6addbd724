# clk_word is declared on this buffer's output, so buffer removal must leave it
set_dont_touch [get_cells words.word_buffer]
