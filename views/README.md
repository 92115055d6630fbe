# views

The views of wur that are handed over are committed here: the LEF abstract, the Verilog-A model and the symbol. signoff compares the committed LEF with the one just built, so you must commit it again after every change that moves it. Nothing is handed over yet.
