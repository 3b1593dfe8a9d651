"""Link model of drupa4: peak-distortion and statistical eyes through hs(t), and the logic's front end."""
