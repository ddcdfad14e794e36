* Talrin layout estimates

* drain or source with one contact row, 0.34 um long
.func jarea(w) {w*0.34u}
.func jperim(w) {2*w+0.68u}

* n shared strips of a fingered device, each one finger wide
.func jfarea(w, n) {n*w*0.34u}
.func jfperim(w, n) {n*0.68u}

* wire load, Metal1 and Metal2 at about 0.1 fF/um plus vias
.func wire(um) {0.3f+um*0.1f}
